PYTHON ?= python3
CONFIG := signoff/grulow.toml
CORNER ?= tt_3v3_27c
JOBS ?= 4
BENCHES := ac noise thd loops step power func chip startup stress overdrive
export PYTHONPATH := $(CURDIR)/python

.PHONY: all build benches test unit signoff crossings plots clean

all: benches

build: build/layout/slp_core.gds build/extracted/slp_core_merged.spice

# magic exits 0 after a tcl error, so the old gds goes first and mend.py refuses a missing one
build/layout/slp_core.gds: layout/slp_core.tcl layout/ota_bq.tcl layout/mend.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slp_core.tcl < /dev/null > build/layout/slp_core.log 2>&1
	$(PYTHON) layout/mend.py $@

build/extracted/slp_core_merged.spice: build/layout/slp_core.gds python/grulow/parallel.py cells/slp_core.sp cells/ota_bq.sp
	signoff extract signoff/slp_core.toml slp_core
	$(PYTHON) -m grulow.parallel build/extracted/slp_core.spice $@

# every bench of the whole filter at one corner, no mismatch
benches: build
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ runs whole, and either one failing fails the target
signoff: build
	signoff run signoff/slp_core.toml; \
	first=$$?; \
	signoff run $(CONFIG); \
	test $$first -eq 0 -a $$? -eq 0

# the layout picture of the datasheet, from the built gds
plots: build
	$(PYTHON) layout/plot.py

test: unit signoff

# each block's shortest benches at the crossings of the ranges, outside ci, and
# func and step with the vocm pin forced to 1.2 v and to vdd - 1.2 v at 3.0 v
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' corners/crossings.toml | paste -sd, -)
crossings: build
	signoff sim corners/crossings.toml ac noise loops power step stress startup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings; \
	first=$$?; \
	signoff sim $(CONFIG) func step --corner ss_3v0_m40c --samples 0 --at vocm_level=1.2,1.8 -j $(JOBS) --out build/crossings_vocm; \
	test $$first -eq 0 -a $$? -eq 0

clean:
	rm -rf build
