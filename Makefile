# natdsm
PYTHON ?= python3
CONFIG := signoff/natdsm.toml
GMID := build/gmid/pfet_01v8_lvt_fast_hot.pkl
SIZERS := $(wildcard design/size_*.py)

.PHONY: all gmid sizes loop-sweep test demo signoff crossings clean

all: gmid sizes

# gm/ID tables of the kit's devices
gmid: $(GMID)
$(GMID): design/gmid_sweep.py
	$(PYTHON) design/gmid_sweep.py build/gmid

# Device sizes from the tables
sizes: $(GMID)
	@for script in $(SIZERS); do echo "== $$script"; $(PYTHON) $$script || exit 1; done

# Ideal-loop sweep that sets a1/a2, clipped at OTA1's swing (CLIP in natdsm/loop.py)
loop-sweep:
	$(PYTHON) design/loop_sweep.py

# Measurement, model and sizing tests
test: $(GMID)
	$(PYTHON) -m pytest -q

# Whole modulator at typical: test-mode counts, then a -6 dBFS sine with its spectrum
demo:
	signoff sim $(CONFIG) testmode --corner tt
	signoff sim $(CONFIG) sine --corner tt
	$(PYTHON) design/plot_spectrum.py build/signoff/natdsm.sim.sine/spec/sine/tt/bits.txt doc/spectrum.png

# Sign-off, every configuration
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
