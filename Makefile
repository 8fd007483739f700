PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/odira.toml
CORNERS := tt ss_cold ff_hot
PACKAGES := numpy scipy pytest matplotlib

include mk/logic.mk
include mk/lshift.mk
include mk/layout.mk
include mk/crossings.mk
include mk/mismatch.mk
include mk/stress.mk

.PHONY: all packages test signoff signoff-config network bias lobuf powerup model ladder fine-settle flow two-tone two-tone-mismatch plots clean

all: rtl

# python packages the project imports
packages:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet $(PACKAGES)

test: packages rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	bash tb/run_seq.sh

# every configuration is run to its release bars even after one fails, with its cpu and wall time; the drawn
# blocks' short runs go beside the macro's, whose benches leave cores idle, and their logs follow its own
SIGNOFF_LOGS := build/signoff-logs
signoff: packages rtl extracted
	rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  ( $(MAKE) --no-print-directory signoff-config SIGNOFF_CONFIG=$$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; \
	status=0; \
	$(MAKE) --no-print-directory signoff-config SIGNOFF_CONFIG=$(CONFIG) || status=$$?; \
	wait; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

signoff-config:
	@start=$$(date +%s); status=0; \
	/usr/bin/time -f "cpu time of signoff run $(SIGNOFF_CONFIG): %U s user, %S s system" \
	  $(SIGNOFF) run $(SIGNOFF_CONFIG) --release || status=$$?; \
	echo "wall minutes of signoff run $(SIGNOFF_CONFIG): $$(( ($$(date +%s) - start) / 60 ))"; \
	exit $$status

# block benches and the model, one at a time; results go to build/signoff/odira.sim.BENCH
network bias lobuf powerup model ladder: rtl extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner || exit 1; done

# the output's settling after fine steps from 0 to 1 while awake, for the datasheet
fine-settle: rtl extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) fine_settle --corner $$corner || exit 1; done

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# two tones through the whole macro at tt, outside CI, beside the model: tones 20 and 5 MHz apart on the
# nominal circuit, and 20 MHz under the loft row's ten mismatch samples beside the model's im3_mismatch_dbc
TWO_TONE_BUILD = build/two_tone
two-tone: rtl extracted
	$(SIGNOFF) sim $(CONFIG) two_tone --corner tt --out $(TWO_TONE_BUILD)/tones_20mhz
	$(SIGNOFF) sim $(CONFIG) two_tone_5mhz --corner tt --out $(TWO_TONE_BUILD)/tones_5mhz
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out $(TWO_TONE_BUILD)/model

two-tone-mismatch: rtl extracted
	$(SIGNOFF) sim $(CONFIG) two_tone --corner tt --samples 10 -j 4 --out $(TWO_TONE_BUILD)/mismatch
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 10 -j 4 --out $(TWO_TONE_BUILD)/mismatch_model

# the datasheet's plots, from the records of a whole sign-off run of signoff/odira.toml
plots: layout
	$(PYTHON) doc/plots.py --run build/signoff/odira

clean:
	rm -rf build
