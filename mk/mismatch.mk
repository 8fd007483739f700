MISMATCH_SEEDS = $(shell seq 1 30)
MISMATCH_BENCHES = steps steps_low pout fine
MISMATCH_FIGURES = $(foreach index,1 2 3,steps.step$(index)_db) $(foreach index,4 5 6,steps_low.step$(index)_db) pout_dbm $(foreach index,1 2 3 4 5,fine.step$(index)_db)
MISMATCH_NEEDS_steps = step1_db step2_db step3_db
MISMATCH_NEEDS_steps_low = step4_db step5_db step6_db
MISMATCH_NEEDS_pout = pout_dbm
MISMATCH_NEEDS_fine = step1_db step2_db step3_db step4_db step5_db
MISMATCH_BUILD = build/mismatch
MISMATCH_RUNS = $(foreach seed,$(MISMATCH_SEEDS),$(foreach bench,$(MISMATCH_BENCHES),seed_$(seed)/$(bench)))

# mismatch samples of the coarse and fine steps and output power at tt, with the kit's mismatch sections and fixed seeds
.PHONY: mismatch mismatch-runs
mismatch: extracted
	rm -rf $(MISMATCH_BUILD)
	$(MAKE) --no-print-directory mismatch-runs
	$(PYTHON) mk/run_bench.py collect --output $(MISMATCH_BUILD)/results.txt $(addprefix $(MISMATCH_BUILD)/,$(MISMATCH_RUNS))
	$(PYTHON) mk/run_bench.py summary --results $(MISMATCH_BUILD)/results.txt --output $(MISMATCH_BUILD)/summary.txt $(MISMATCH_FIGURES)
	cat $(MISMATCH_BUILD)/summary.txt
	! grep ': failed' $(MISMATCH_BUILD)/results.txt

mismatch-runs: $(addprefix $(MISMATCH_BUILD)/,$(addsuffix /figures.txt,$(MISMATCH_RUNS)))

# a failed run leaves its failure in figures.txt, so make goes on to the other samples
$(MISMATCH_BUILD)/seed_%/figures.txt:
	-$(PYTHON) mk/run_bench.py run --bench $(*F) --folder $(@D) --label seed_$(*D) \
	  --process tt --passives typ --temp 27 --vdd 3.3 --vdd-lo 1.2 --seed $(*D) --needs $(MISMATCH_NEEDS_$(*F))
