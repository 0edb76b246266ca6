PYTHON ?= python3
CONFIG := signoff/grulow.toml
CORNER ?= tt_3v3_27c
JOBS ?= 4
BENCHES := ac noise thd thd_band stage loops loops_modes model step power func chip startup startup_10m range_change stress switches overdrive rejection overload load sampling
export PYTHONPATH := $(CURDIR)/python

.PHONY: all build benches test unit signoff crossings sweeps placement centring split kick plots clean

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

# records too long for ci: the model at the locked corners and over temperature, and the distortion of the
# whole filter against output level at 3.0 v
LOCKED := tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c,ff_3v6_m40c_rhigh_clow
MODEL_RUNS := build/sweeps/model/spec/model
comma := ,
SWEEP_TONES := 200k,2meg
SWEEP_LEVELS := 0.4,0.6,0.8,1.0,1.2,1.4,1.6,1.8,2.0
SWEEP_RUNS := $(shell echo $$(( $(words $(subst $(comma), ,$(SWEEP_TONES))) * $(words $(subst $(comma), ,$(SWEEP_LEVELS))) )))
SWEEP_COMMAND := signoff sim corners/sweeps.toml thd_sweep --corner tt_3v3_27c --samples 0 --at vdd=3.0 --at tone=$(SWEEP_TONES) --at level=$(SWEEP_LEVELS) -j $(JOBS) --out build/sweeps/thd

sweeps: build
	signoff sim $(CONFIG) model --corner $(LOCKED) --samples 0 -j $(JOBS) --out build/sweeps/model
	for corner in $(subst $(comma), ,$(LOCKED)); do \
	  cp $(MODEL_RUNS)/$$corner/model_response.csv build/sweeps/model_response_$$corner.csv || exit 1; \
	done
	$(PYTHON) -m grulow.model_sweep --netlist $(MODEL_RUNS)/tt_3v3_27c/cells.spice --header $(MODEL_RUNS)/tt_3v3_27c/header.spice --out build/sweeps --jobs $(JOBS) --command "make sweeps"
	$(SWEEP_COMMAND)
	$(PYTHON) -m grulow.thd_record build/sweeps/thd/spec/thd_sweep --count $(SWEEP_RUNS) --command "$(SWEEP_COMMAND)" --out build/sweeps/thd_level.csv

# the model's search of the pole placement, from the model bench's runs at the locked corners, outside ci
placement: build
	signoff sim $(CONFIG) model --corner $(LOCKED) --samples 0 -j $(JOBS) --out build/placement/model
	$(PYTHON) -m grulow.placement --runs build/placement/model/spec/model --out build/placement/search --jobs $(JOBS)

# each range centred on its own: the always-connected parts of cf and ca for the 10 mhz range, then their banks
# for the 2.5 mhz range, from the model bench at tt_3v3_27c, outside ci
centring: build
	signoff sim $(CONFIG) model --corner tt_3v3_27c --samples 0 --out build/centring/model
	$(PYTHON) -m grulow.centring --run build/centring/model/spec/model/tt_3v3_27c --out build/centring/search

# common-mode and supply conversion by resistor pair at tt_3v3_27c, with each geometry's pair mismatch over 60
# samples, outside ci
split: build
	signoff sim corners/sweeps.toml rejection_split --corner tt_3v3_27c --samples 60 --schematic -j $(JOBS) --out build/split

# a sampling adc's kick in the 2.5 mhz range against the rc, the capacitors' reference and the track time, at
# tt_3v3_27c and ss_3v0_125c, and the best rc at every corner, outside ci
KICK := signoff sim corners/sweeps.toml sampling_sweep --samples 0 -j $(JOBS)
TWO := tt_3v3_27c,ss_3v0_125c
kick: build
	$(KICK) --corner $(TWO) --at rser=50,100 --at cfilt=10p,30p --out build/kick/rc
	$(KICK) --corner $(TWO) --at precharge=1 --at rser=1m,50 --at cfilt=1f,10p --out build/kick/vocm
	$(KICK) --corner ss_3v0_125c --at precharge=1 --at rser=1m,20,50 --at cfilt=30p,100p --out build/kick/vocm_large
	$(KICK) --corner $(LOCKED),ss_3v6_m40c --at precharge=0,1 --at rser=50 --at cfilt=100p --out build/kick/best
	$(KICK) --corner $(TWO) --at track=10n,20n,40n,80n,160n --at precharge=0,1 --out build/kick/track

# the datasheet's pictures, from the sign-off run's records and the sweeps
plots: build
	$(PYTHON) layout/plot.py
	$(PYTHON) doc/plots.py

test: unit signoff

# each block's shortest benches at the crossings of the ranges, outside ci, and
# func and step with the vocm pin forced to 1.2 v and to vdd - 1.2 v at 3.0 v
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' corners/crossings.toml | paste -sd, -)
crossings: build
	signoff sim corners/crossings.toml ac noise loops loops_modes power step stress startup startup_10m --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings; \
	first=$$?; \
	signoff sim $(CONFIG) func step --corner ss_3v0_m40c --samples 0 --at vocm_level=1.2,1.8 -j $(JOBS) --out build/crossings_vocm; \
	test $$first -eq 0 -a $$? -eq 0

clean:
	rm -rf build
