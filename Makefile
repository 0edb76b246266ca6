PYTHON ?= python3
CONFIG := signoff/grulow.toml
CORNER ?= tt_3v3_27c
BENCHES := ac noise thd loops step power func chip startup stress overdrive
export PYTHONPATH := $(CURDIR)/python

.PHONY: all build benches test unit signoff clean

all: benches

build: build/benches/grulow_probed.sp

build/benches/grulow_probed.sp: python/grulow/probe.py $(wildcard cells/*.sp)
	$(PYTHON) -m grulow.probe --cells cells $@

# every bench of the whole filter at one corner, no mismatch
benches: build
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
