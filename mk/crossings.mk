CROSSINGS = ss_105_3v0_wcs:ss:wcs:105:3.0:1.08 sf_105_3v0_wcs:sf:wcs:105:3.0:1.08 ff_105_3v0_wcs:ff:wcs:105:3.0:1.08 \
	ss_105_3v0_bcs:ss:bcs:105:3.0:1.08 \
	ss_m40_3v0_bcs:ss:bcs:-40:3.0:1.08 ff_105_3v6_wcs:ff:wcs:105:3.6:1.32
crossing_field = $(word $(1),$(subst :, ,$(filter $(2):%,$(CROSSINGS))))
CROSSINGS_HOT_LOW = ss_105_3v0_wcs sf_105_3v0_wcs ff_105_3v0_wcs ss_105_3v0_bcs
CROSSINGS_BUILD = build/crossings
CROSSING_BLOCK_BENCHES = lobuf bias vi powerup
CROSSING_MACRO_BENCHES = pout steps steps_low top fine
CROSSING_RUNS = $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BLOCK_BENCHES),$(firstword $(subst :, ,$(crossing)))/$(bench))) \
	$(foreach crossing,$(CROSSINGS_HOT_LOW),$(foreach bench,$(CROSSING_MACRO_BENCHES),$(crossing)/$(bench)))

# figures a run must print, beyond its time
NEEDS_lobuf = vg32_c7_v vg16_c6_v eta_c7 eta_c6
NEEDS_bias = vgq_final vgq_at_lo cm32_at_core
NEEDS_vi = m_full m_half
NEEDS_powerup = ipu_vdd_first_ma ipu_vdd_lo_first_ma
NEEDS_pout = pout_dbm flat_db pdc_mw
NEEDS_steps = step1_db step2_db step3_db
NEEDS_steps_low = step4_db step5_db step6_db
NEEDS_fine = step1_db step2_db step3_db step4_db step5_db
NEEDS_top = wake_ns pout_dbm

# block benches at the crossings of the supply and temperature ranges, outside CI
# the level shifter's crossings come from make lshift, run into the same folder and joined to the results;
# their names carry no passives, because those runs keep rppd and cap_cmim at typ
.PHONY: crossings
crossings: rtl extracted
	rm -rf $(CROSSINGS_BUILD)
	$(MAKE) --no-print-directory crossing-runs crossing-lshift
	$(PYTHON) mk/run_bench.py collect --output $(CROSSINGS_BUILD)/results.txt $(addprefix $(CROSSINGS_BUILD)/,$(CROSSING_RUNS))
	cat $(CROSSINGS_BUILD)/lshift.txt >> $(CROSSINGS_BUILD)/results.txt || echo "all lshift: failed, no record" >> $(CROSSINGS_BUILD)/results.txt
	cat $(CROSSINGS_BUILD)/results.txt
	! grep ': failed' $(CROSSINGS_BUILD)/results.txt

.PHONY: crossing-runs crossing-lshift
crossing-runs: $(addprefix $(CROSSINGS_BUILD)/,$(addsuffix /figures.txt,$(CROSSING_RUNS)))

# a failed run leaves its failure in figures.txt, so make goes on to the other runs
$(CROSSINGS_BUILD)/%/figures.txt:
	-$(PYTHON) mk/run_bench.py run --bench $(*F) --folder $(@D) --label $(*D) \
	  --process $(call crossing_field,2,$(*D)) --passives $(call crossing_field,3,$(*D)) \
	  --temp $(call crossing_field,4,$(*D)) --vdd $(call crossing_field,5,$(*D)) --vdd-lo $(call crossing_field,6,$(*D)) \
	  --needs $(NEEDS_$(*F))

# the inner make is named through another variable, so that make -n does not start it
LSHIFT_MAKE = $(MAKE)
crossing-lshift:
	@mkdir -p $(CROSSINGS_BUILD)
	-$(PYTHON) mk/run_bench.py record --label "all lshift" --log $(CROSSINGS_BUILD)/lshift.log \
	  --results $(CROSSINGS_BUILD)/lshift/results.txt --output $(CROSSINGS_BUILD)/lshift.txt \
	  -- $(LSHIFT_MAKE) --no-print-directory lshift LSHIFT_BUILD=$(CROSSINGS_BUILD)/lshift
