# natdsm
PYTHON ?= python3
CONFIG := signoff/natdsm.toml
GMID := build/gmid/pfet_01v8_lvt_fast_hot.pkl
SIZERS := $(wildcard design/size_*.py)
DRAWN := integrator1 integrator2
LAYOUT_GDS := $(DRAWN:%=build/gds/%.gds)
NETLIST := $(DRAWN:%=build/netlist/%.spice)
MODEL := build/model/natdsm_run

.PHONY: all gmid sizes loop-sweep requirements test demo signoff crossings clean layout netlist layout-png spectrum-png noise-plot model pass-rule flow words-plot decimator decimator-coefficients

all: gmid sizes

# gm/ID tables of the kit's devices
gmid: $(GMID)
$(GMID): design/gmid_sweep.py | build/requirements.stamp
	$(PYTHON) design/gmid_sweep.py build/gmid

# Device sizes from the tables
sizes: $(GMID)
	@for script in $(SIZERS); do echo "== $$script"; $(PYTHON) $$script || exit 1; done

# Ideal-loop sweep that sets a1/a2, clipped at OTA1's swing (CLIP in natdsm/loop.py)
loop-sweep:
	$(PYTHON) design/loop_sweep.py

# Python packages once, and OpenBLAS because pydsm builds from source
requirements: build/requirements.stamp
build/requirements.stamp: requirements.txt
	dpkg -s libopenblas-dev >/dev/null 2>&1 || (apt-get update && apt-get install -y libopenblas-dev)
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# Measurement, model and sizing tests
test: build/requirements.stamp $(GMID)
	$(PYTHON) -m pytest -q

# Whole modulator at typical: test-mode counts, then a -6 dBFS sine with its spectrum
DEMO := build/demo
demo: build/requirements.stamp $(NETLIST) $(MODEL)
	signoff sim $(CONFIG) testmode --corner tt --out $(DEMO)/testmode
	signoff sim $(CONFIG) sine --corner tt --out $(DEMO)/sine
	$(PYTHON) design/plot_spectrum.py $(DEMO)/sine/spec/sine/tt/bits.txt $(DEMO)/spectrum.png

# The datasheet's spectrum, from the sine bench's records at typical of a sign-off run
SPECTRUM_BITS ?= build/signoff/natdsm/spec/sine/tt/bits.txt
spectrum-png: build/requirements.stamp
	$(PYTHON) design/plot_spectrum.py $(SPECTRUM_BITS) doc/spectrum.png

# Block benches at slow_hot and fast_cold, recorded in doc/crossings.md
crossings: build/requirements.stamp
	$(PYTHON) design/crossings.py

# Sign-off, every configuration
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# Layouts of the integrators, each drawn from its schematic by its floorplan script, and their plots
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUT_GDS)
build/gds/%.gds: layout/%.tcl layout/draw.tcl cells/%.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	@test -f $@

# Netlists that sign-off simulates: Magic's capacitance-only extraction with exact parallel copies merged
netlist: $(NETLIST)
# Extract through a configuration without the extracted key, which would hand back this netlist
build/netlist/%.spice: build/gds/%.gds layout/extract.toml natdsm/merge.py natdsm/netlist.py
	signoff extract layout/extract.toml $* --to build/extracted
	mkdir -p $(dir $@)
	$(PYTHON) -m natdsm.merge build/extracted/$*.spice $@ --cell $*

layout-png: $(LAYOUT_GDS)
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Input noise density at tt and 125 C, a .noise estimate on the extracted integrator1
NOISE_RUN := build/signoff/noise_plot
noise-plot: build/requirements.stamp $(NETLIST)
	signoff sim $(CONFIG) noise --corner tt --out $(NOISE_RUN)
	$(PYTHON) design/plot_noise.py $(NOISE_RUN)/spec/noise/tt_temp_125/noise_density.txt doc/noise_density.png \
		"tt at 125 C, extracted integrator1"

# Real-number model (section: model)
MODEL_SOURCES := model/natdsm_model.sv model/natdsm_run.sv model/clock.cpp

# Loops stay rolled, because unrolled matrix products take Verilator minutes
model: $(MODEL)
$(MODEL): $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --cc --exe --build -j 4 -O3 --unroll-count 1 --top-module natdsm_run --prefix Vtop \
		-Mdir build/model/obj -o ../natdsm_run $(MODEL_SOURCES)

# SNDR against input amplitude on the model, from the parameters that the model bench measures
# at typical, or from SNDR_PARAMS with its SNDR_LABEL
SNDR_PARAMS ?= build/signoff/natdsm.sim.model/spec/model/tt/params.txt
SNDR_LABEL ?= parameters measured at tt
.PHONY: sndr-plot
sndr-plot: $(MODEL)
	test -f $(SNDR_PARAMS) || signoff sim $(CONFIG) model --corner tt
	$(PYTHON) design/plot_sndr.py $(SNDR_PARAMS) doc/sndr_amplitude.png "$(SNDR_LABEL)"

words-plot: $(MODEL)
	test -f $(SNDR_PARAMS) || signoff sim $(CONFIG) model --corner tt
	$(PYTHON) design/plot_words.py $(SNDR_PARAMS) doc/words_spectrum.png "$(SNDR_LABEL)"
# end of section: model

# Decimation filter (section: decimator)
DECIMATOR := build/decimator/decimator_run
DECIMATOR_SOURCES := rtl/decimator.sv rtl/decimator_coefficients.svh benches/decimator/decimator_top.sv model/clock.cpp

# Coefficients, the RTL include and the reference's table, written only if the budgets hold
decimator-coefficients:
	$(PYTHON) design/decimator.py

# Verilator build of the decimator on a bitstream file
decimator: $(DECIMATOR)
$(DECIMATOR): $(DECIMATOR_SOURCES)
	mkdir -p build/decimator
	verilator --cc --exe --build -j 2 -O3 -Irtl --top-module decimator_top --prefix Vtop \
		-Mdir build/decimator/obj -o ../decimator_run rtl/decimator.sv benches/decimator/decimator_top.sv model/clock.cpp
# end of section: decimator

# Test logic and its pass rule (section: logic)
# The model bench measures each corner's parameters, then the sweep writes doc/pass_rule.md
PASS_RULE_MODEL := build/pass_rule/model
pass-rule: build/requirements.stamp
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --out $(PASS_RULE_MODEL)
	$(PYTHON) design/pass_rule.py
# end of section: logic

# Test logic through the OpenROAD flow (section: flow)
flow:
	$(PYTHON) flow/run.py
# end of section: flow

clean:
	rm -rf build
