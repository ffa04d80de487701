PYTHON ?= python3
CONFIG := signoff/mahclk.toml
SIM := build/signoff/mahclk.sim

.PHONY: all lock test signoff plots tuning drift limits clean

all: lock

# closed loop at tt, with the lock transient plot
lock:
	signoff sim $(CONFIG) lock --corner tt
	mkdir -p doc/plots
	cp $(SIM).lock/spec/lock/tt/lock.png doc/plots/lock_tt.png

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

plots: tuning lock

tuning:
	signoff sim $(CONFIG) ring --corner tt
	mkdir -p doc/plots
	cp $(SIM).ring/spec/ring/tt/tuning.png doc/plots/tuning_tt.png

# the band held while supply and temperature move after calibration, outside sign-off
drift:
	$(PYTHON) -m mahclk.drift

# refresh the copy of the locked limits
limits:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
