SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bendsm.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CELLS := $(basename $(notdir $(wildcard circuits/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/cells/%.spice)
SIM = $(SIGNOFF) sim $(CONFIG)
REVIEW := build/review

all: netlists

benches/ota1_vds.sp: build/netlist/ota1.spice tools/vds_table.py
	$(PYTHON) tools/vds_table.py $@ build/netlist/ota1.spice

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: circuits/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

# the same cell as a plain subcircuit, for decks that take one cell from the schematic
build/cells/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	sed -e 's/^[*][*][.]subckt/.subckt/' -e 's/^[*][*][.]ends/.ends/' -e '/^[.]end$$/d' $< > $@

# drawn blocks; the four switch cells share one configuration
DRAWN := ota1 ota2 clkgen bias comparator
SWITCHES := tgate_in tgate_mid tgate_n tgate_ns
configuration = $(if $(filter $(1),$(SWITCHES)),signoff/switches.toml,signoff/$(1).toml)

layout: $(foreach cell,$(DRAWN) $(SWITCHES),build/layout/$(cell).gds build/layout/$(cell)_merged.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl build/netlist/%.spice
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }

# Magic's extraction, then its parallel fingers merged for simulation time
build/layout/%_merged.spice: build/layout/%.gds build/netlist/%.spice tools/merge_fingers.py
	$(SIGNOFF) extract $(call configuration,$*) $* -D $*_extracted= --to build/layout/magic --out build/layout/extract-$*
	$(PYTHON) tools/merge_fingers.py build/layout/magic/$*.spice $@ build/netlist/$*.spice

doc/ota1_layout.png: build/layout/ota1.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $@ $<

doc/cells_layout.png: $(foreach cell,$(DRAWN) $(SWITCHES),build/layout/$(cell).gds) layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $@ $(filter %.gds,$^)

setup: build/setup.done

build/setup.done: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(@D) && touch $@

modulator: setup netlists layout
	$(SIM) modulator --corner tt

test: setup netlists layout
	$(PYTHON) tools/vds_table.py --check benches/ota1_vds.sp build/netlist/ota1.spice
	$(PYTHON) -m unittest discover -s tests -t . -v
	@mkdir -p build
	tools/signoff_all

# simulation time of the whole circuit over 5 us at ss_cold, on one thread
cpu-time: netlists
	@mkdir -p $(REVIEW)
	$(SIM) modulator_5us --corner ss_cold --out build/cpu-time
	grep -h "time" build/cpu-time/spec/modulator_5us/ss_cold/run.log | tee $(REVIEW)/cpu-time.txt

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSINGS := x_ss_cold_low_passives x_ff_low_supply_hot x_ff_hot x_tt_high_passives x_tt_low_passives
CROSSING_BENCHES := ota1_ac ota1_noise ota2_ac comparator bias clkgen switch_sweep

crossings: netlists
	@mkdir -p $(REVIEW)
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner-$$bench || exit 1; \
	done; done 2>&1 | tee $(REVIEW)/crossings.txt

# design review runs, recorded in doc/design_review.rst
review: review-r2 review-r3 review-r4 review-r5 review-r6 review-r8 review-r10 review-r11

review-r2: netlists
	@mkdir -p $(REVIEW)
	for corner in tt ss_cold; do \
	  $(SIM) ota1_vds --corner $$corner && $(SIM) ota2_vds --corner $$corner || exit 1; \
	done 2>&1 | tee $(REVIEW)/r2.txt
	$(SIM) ota1_ac --corner ss_cold --at input_cm_offset=-0.1,0.1 2>&1 | tee -a $(REVIEW)/r2.txt

review-r3: netlists
	@mkdir -p $(REVIEW)
	for corner in tt ss_cold; do $(SIM) cs1_sampling --corner $$corner || exit 1; done 2>&1 | tee $(REVIEW)/r3.txt

review-r4: netlists
	@mkdir -p $(REVIEW)
	$(SIM) ota1_ac --corner tt 2>&1 | tee $(REVIEW)/r4.txt

review-r5: netlists
	@mkdir -p $(REVIEW)
	{ $(SIM) ota1_loops --corner tt && $(SIM) ota2_ac --corner tt && $(SIM) int1_step --corner tt; } 2>&1 | tee $(REVIEW)/r5.txt

review-r6: netlists
	@mkdir -p $(REVIEW)
	for corner in tt ss_hot ss_cold ff_cold; do $(SIM) int1_step --corner $$corner || exit 1; done 2>&1 | tee $(REVIEW)/r6.txt

review-r8: netlists
	@mkdir -p $(REVIEW)
	{ for corner in ss_cold ss_hot ff_cold; do $(SIM) switch_sweep --corner $$corner || exit 1; done; \
	  $(SIM) cs1_settling --corner ss_cold; } 2>&1 | tee $(REVIEW)/r8.txt

review-r10: netlists
	@mkdir -p $(REVIEW)
	for corner in tt ss_cold ss_hot ff_cold; do $(SIM) ota1_noise --corner $$corner || exit 1; done 2>&1 | tee $(REVIEW)/r10.txt

review-r11: netlists
	@mkdir -p $(REVIEW)
	$(SIM) ota1_psrr --corner tt --samples 30 2>&1 | tee $(REVIEW)/r11.txt

clean:
	rm -rf build

.PHONY: all setup netlists layout modulator test cpu-time crossings review review-r2 review-r3 review-r4 review-r5 review-r6 review-r8 review-r10 review-r11 clean
.SHELLFLAGS := -o pipefail -c

# sinc3 decimator: Icarus testbench, then the stock flow to a routed and timed database
decimator: setup
	$(PYTHON) tests/decimator/bench.py --out build/decimator

flow:
	bash flow/run.sh build/flow

.PHONY: decimator flow

# model studies outside CI, at the corner whose model SNDR is lowest in the sign-off run
MODEL_CORNER ?= tt
SWEEPS := build/sweeps/spec/model_sweeps/$(MODEL_CORNER)
PLOT = $(PYTHON) tools/plots.py

search: setup
	@mkdir -p $(REVIEW)
	$(PYTHON) -m model.studies search --out $(REVIEW)/search.csv --workers 4 | tee $(REVIEW)/search.txt

sweeps: setup netlists layout
	@mkdir -p $(REVIEW)
	$(SIM) model_sweeps --corner $(MODEL_CORNER) --out build/sweeps 2>&1 | tee $(REVIEW)/sweeps.txt
	cp $(SWEEPS)/tone_sweep.csv $(SWEEPS)/amplitude.csv $(REVIEW)/

# sizing equations of OTA1 against the gain deck, schematic and extracted
sizing: netlists layout
	@mkdir -p $(REVIEW)
	{ $(SIM) ota1_sizing --corner tt && $(SIM) ota1_ac_schematic --corner tt && $(SIM) ota1_ac --corner tt --out build/bode; } 2>&1 | tee $(REVIEW)/sizing.txt

plots: sweeps sizing
	$(PLOT) spectrum $(SWEEPS) doc/model_spectrum.png --caption "model, $(MODEL_CORNER), make sweeps"
	$(PLOT) amplitude $(SWEEPS) doc/model_amplitude.png --caption "model, $(MODEL_CORNER), make sweeps"
	$(PLOT) tone_sweep $(SWEEPS) doc/model_tone_sweep.png --caption "model, $(MODEL_CORNER), make sweeps"
	$(PLOT) bode build/bode/spec/ota1_ac/tt/ota1_bode.txt doc/ota1_bode.png --caption "extracted OTA1, tt, make sizing"

.PHONY: search sweeps sizing plots
