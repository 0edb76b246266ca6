PYTHON ?= python3
CONFIG := signoff/grulow.toml
CORNER ?= tt_3v3_27c
JOBS ?= 4
BENCHES := ac noise thd loops step power func chip startup stress overdrive
export PYTHONPATH := $(CURDIR)/python

.PHONY: all build benches test unit signoff crossings clean

all: benches

build:

# every bench of the whole filter at one corner, no mismatch
benches: build
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: unit signoff

# each block's shortest benches at the crossings of the ranges, outside ci, and
# func and step with the vocm pin forced to 1.2 v and to vdd - 1.2 v at 3.0 v
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' corners/crossings.toml | paste -sd, -)
crossings: build
	signoff sim corners/crossings.toml ac noise loops power step stress startup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
	signoff sim $(CONFIG) func step --corner ss_3v0_m40c --samples 0 --at vocm_level=1.2,1.8 -j $(JOBS) --out build/crossings_vocm

clean:
	rm -rf build
