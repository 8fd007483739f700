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

.PHONY: all packages test signoff network bias lobuf powerup model ladder fine-settle flow two-tone two-tone-mismatch plots clean

all: rtl

# python packages the project imports
packages:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet $(PACKAGES)

test: packages rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	bash tb/run_seq.sh

# every configuration is run even after one fails, with its cpu and wall time
signoff: packages rtl extracted
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  start=$$(date +%s); \
	  /usr/bin/time -f "cpu time of signoff run $$config: %U s user, %S s system" $(SIGNOFF) run $$config || status=$$?; \
	  echo "wall minutes of signoff run $$config: $$(( ($$(date +%s) - start) / 60 ))"; \
	done; \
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
