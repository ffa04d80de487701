CONFIG := signoff/mahclk.toml
SIM := build/signoff/mahclk.sim
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy control matplotlib pillow pytest cocotb

# benches are started by signoff as python3, so the environment's python comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all lock test signoff plots tuning drift limits venv clean

all: lock

# python environment with the packages that the benches and tests import
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

venv: $(VENV)/.done

# closed loop at tt, with the lock transient plot
lock: venv
	signoff sim $(CONFIG) lock --corner tt
	mkdir -p doc/plots
	cp $(SIM).lock/spec/lock/tt/lock.png doc/plots/lock_tt.png

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

plots: tuning lock

tuning: venv
	signoff sim $(CONFIG) ring --corner tt
	mkdir -p doc/plots
	cp $(SIM).ring/spec/ring/tt/tuning.png doc/plots/tuning_tt.png

# the band held while supply and temperature move after calibration, outside sign-off
drift: venv
	$(PYTHON) -m mahclk.drift

# refresh the copy of the locked limits
limits:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
