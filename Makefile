CONFIG := signoff/mahclk.toml
SIM := build/signoff/mahclk.sim
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy control matplotlib pillow pytest cocotb

# benches are started by signoff as python3, so the environment's python comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# a bench run alone by a make target may use two cores; signoff run gives each its share
BENCH_WORKERS ?= 2

# the crossings of the specification's ranges, and the benches and corners of the doubled-load runs
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
WIRELOAD_BENCHES := ring supply divider pump phases lock model
WIRELOAD_CORNERS := tt,ss_hot,ff_cold

BRINGUP := build/bringup/mahclk_bringup

.PHONY: all bringup lock test signoff flow plots tuning noise crossings $(addprefix crossing-,$(CROSSINGS)) wireload wireload-report $(addprefix wireload-,$(WIRELOAD_BENCHES)) limits venv clean

all: bringup lock

# python environment with the packages that the benches and tests import
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

venv: $(VENV)/.done

# the bring-up program for a host, which the logic bench drives through its bridge
bringup: $(BRINGUP)

$(BRINGUP): $(wildcard bringup/*.cpp bringup/*.h) bringup/Makefile
	$(MAKE) -C bringup OUT=$(CURDIR)/build/bringup

# closed loop at tt, with the lock transient plot
lock: venv
	MAHCLK_WORKERS=$(BENCH_WORKERS) signoff sim $(CONFIG) lock --corner tt
	mkdir -p doc/plots
	cp $(SIM).lock/spec/lock/tt/lock.png doc/plots/lock_tt.png

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	mkdir -p build/signoff
	$(PYTHON) -m mahclk.wireload stamp build/signoff/mahclk.run "signoff run $(CONFIG)"
	signoff run $(CONFIG)

# the controller through the stock flow, its bench alone, then a drawing of the routed layout
flow: venv
	signoff sim $(CONFIG) flow --out build/flow-sim
	"$$PYTHON_EXE" flow/draw.py
	$(PYTHON) -c "from mahclk import png; png.shrink('doc/plots/controller.png')"

plots: tuning lock noise

tuning: venv
	MAHCLK_WORKERS=$(BENCH_WORKERS) signoff sim $(CONFIG) ring --corner tt
	mkdir -p doc/plots
	cp $(SIM).ring/spec/ring/tt/tuning.png doc/plots/tuning_tt.png


# phase noise of phi1d by source at ss_hot in the worse of M = 16 and 24, an estimate from the model bench
noise: venv
	MAHCLK_WORKERS=$(BENCH_WORKERS) signoff sim $(CONFIG) model --corner ss_hot
	mkdir -p doc/plots
	cp $(SIM).model/spec/model/ss_hot/jitter_worst.png doc/plots/phase_noise_ss_hot.png

# each block's shortest bench, the lock bench and the model bench once at the crossings of the
# specification's ranges, outside sign-off; a bench that fails is recorded and the rest go on. The model
# bench gives the crossover, margin, cold start and jitter there, which the ring's gain flatness protects
CROSSING_BENCHES := ring supply divider pump phases lock model
crossing_ss_cold := --corner ss_hot --at temp=-40
crossing_ff_hot_low := --corner ff_cold --at temp=125 --at vdd=0.665
crossing_ss_passives_low := --corner ss_hot --at rscale=0.8 --at cscale=0.8
crossing_ff_passives_high := --corner ff_cold --at rscale=1.2 --at cscale=1.2

# each crossing is a target of its own, so `make -j4 crossings` runs the four side by side; the
# core locks keep the ngspice processes to the machine's cores
crossings: $(addprefix crossing-,$(CROSSINGS))

$(addprefix crossing-,$(CROSSINGS)): crossing-%: venv
	mkdir -p build/crossings
	rm -f build/crossings/$*-failed.txt
	$(foreach bench,$(CROSSING_BENCHES),\
	  signoff sim $(CONFIG) $(bench) $(crossing_$*) --out build/crossings/$*-$(bench) \
	    > build/crossings/$*-$(bench).log 2>&1 \
	    || echo "$* $(bench) failed" >> build/crossings/$*-failed.txt;)

# every bench at every corner with the estimated wire loads doubled, the stand-in for a layout,
# outside CI; a bench that fails is recorded and the rest go on. The report compares these runs
# with the sign-off's own run of the same commit (`make signoff`, build/signoff/mahclk at wire = 1).

wireload: $(addprefix wireload-,$(WIRELOAD_BENCHES))
	$(MAKE) wireload-report

$(addprefix wireload-,$(WIRELOAD_BENCHES)): wireload-%: venv
	mkdir -p build/wireload
	rm -f build/wireload/$*-failed.txt
	$(PYTHON) -m mahclk.wireload stamp build/wireload/$*.run \
	  "signoff sim $(CONFIG) $* --corner $(WIRELOAD_CORNERS) --at wire=2"
	signoff sim $(CONFIG) $* --corner $(WIRELOAD_CORNERS) --at wire=2 --out build/wireload/$* \
	  > build/wireload/$*.log 2>&1 || echo "$* failed" > build/wireload/$*-failed.txt

# doc/wireload.rst from a run at wire = 1 (the sign-off's own by default) and the runs above at wire = 2;
# every run folder must carry its stamp (FOLDER.run), which names it in the report
WIRELOAD_SINGLE ?= build/signoff/mahclk
wireload-report: venv
	$(PYTHON) -m mahclk.wireload report --out doc/wireload.rst \
	  --runs $(WIRELOAD_SINGLE) $(addprefix build/wireload/,$(WIRELOAD_BENCHES))

# refresh the copy of the locked limits
limits:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
