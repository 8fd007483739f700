PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/odira.toml
CORNERS := tt ss_cold ff_hot

include mk/logic.mk
include mk/lshift.mk

.PHONY: all test signoff network bias lobuf powerup clean

all: rtl

test: rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	bash tb/run_seq.sh

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# block benches, outside the rows; results go to build/signoff/odira.sim.BENCH
network bias lobuf powerup: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner || exit 1; done

clean:
	rm -rf build
