# lune-synth build and benches

CORNER ?= tt
CH ?= 2440
PYTHON_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.*/bin/python3) python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
COSIM := build/cosim/synth_cosim.so
DTC_GDS := build/layout/dtc.gds
KIT := $(PDK_ROOT)/sky130A/libs.tech
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/sky130A.magicrc
RTL := $(wildcard rtl/*.sv rtl/cosim/*.sv rtl/cosim/*.cpp)

export TMPDIR := /tmp

.PHONY: all venv cosim tables loop loop-full vco-hold blocks model budget logic flow dtc-gds dtc-implant dtc-layout dtc-png test pytest signoff datasheet clean

all: venv cosim

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-deps -r requirements.txt
	touch $@

cosim: $(COSIM)

$(COSIM): $(RTL) rtl/cosim/build.sh
	bash rtl/cosim/build.sh build/cosim

# gm/ID tables for sizing
tables:
	mkdir -p build/tables
	ngspice -b sweeps/gmid.sp > build/tables/gmid.log

# settling run, then the transistor run, at one corner
loop: all
	$(PYTHON) -m benches.settle --corner $(CORNER) --workdir build/settle/$(CORNER)
	$(PYTHON) -m benches.loop --corner $(CORNER) --workdir build/loop/$(CORNER)

# the oscillator, LDO and bias from the transistor run's start at a fixed vtune, outside CI
vco-hold: all
	$(PYTHON) -m benches.vco_hold --corner $(CORNER) --workdir build/vco_hold/$(CORNER)

# full transistor lock from a 100 ps phase error, outside CI
loop-full: all
	$(PYTHON) -m benches.loop --corner $(CORNER) --workdir build/loop-full/$(CORNER) --full $(if $(CYCLES),--cycles $(CYCLES))

# block decks at one corner, then the model's band, loop and cold-start rows
blocks model: all
	$(PYTHON) -m benches.blocks --corner $(CORNER) --workdir build/blocks/$(CORNER)

# The blocks bench's jitter inputs are redone whenever a circuit, one of the decks they come
# from or the code that runs them is newer. The old file goes first, so a failed run leaves none.
BLOCKS_DIR ?= build/blocks
JITTER_DECKS := $(addprefix benches/,vco.sp ldo.sp loop_filter.sp pump_current.sp vtune_window.sp \
	supply_spur.sp divider.sp vco_isf.sp noise_pump.sp noise_dtc.sp)
JITTER_SOURCES := $(wildcard circuits/*.sp) $(JITTER_DECKS) \
	$(addprefix benches/,blocks.py loop.py rundeck.py measure.py supply_spur.py) model/jitter.py

$(BLOCKS_DIR)/%/jitter_inputs.txt: $(JITTER_SOURCES) | all
	rm -f $@
	$(PYTHON) -m benches.blocks --corner $* --workdir $(BLOCKS_DIR)/$*

# random jitter by source from the blocks bench's figures, an estimate, and its plot
budget: $(BLOCKS_DIR)/$(CORNER)/jitter_inputs.txt | all
	$(PYTHON) -m benches.jitter_budget --corner $(CORNER) --channel $(CH) --inputs $<

# cocotb cases around the reference-cycle plant and the reset test
logic: all
	$(PYTHON) -m benches.logic.run

# the kit's stock OpenROAD flow on the logic, slack at slow and fast, power at typical
flow: all
	$(PYTHON) -m benches.flow

# the DTC's layout: GDS, Magic's and the kit's KLayout DRC with the implant rules, netgen LVS, Magic's capacitance
dtc-gds: $(DTC_GDS)

$(DTC_GDS): layout/dtc.py | $(VENV)/.installed
	$(PYTHON) layout/dtc.py $@

# the implant enclosure rules psd.5a and nsd.5a, which the kit's KLayout deck leaves out
dtc-implant: $(DTC_GDS) | $(VENV)/.installed
	klayout -b -r layout/implant.drc -rd input=$(abspath $(DTC_GDS)) -rd top_cell=dtc \
		-rd report=$(abspath build/layout/dtc_implant.lyrdb) > build/layout/implant.log 2>&1 \
		|| { cat build/layout/implant.log; exit 1; }
	$(PYTHON) layout/count_markers.py build/layout/dtc_implant.lyrdb

dtc-layout: dtc-implant
	cd build/layout && $(MAGIC) ../../layout/magic_drc.tcl dtc.gds dtc > magic_drc.log 2>&1
	grep "^magic_drc_errors" build/layout/magic_drc.log
	grep -q "^magic_drc_errors = 0$$" build/layout/magic_drc.log
	klayout -b -r $(KIT)/klayout/drc/sky130A_mr.drc -rd input=$(abspath $(DTC_GDS)) -rd top_cell=dtc \
		-rd report=$(abspath build/layout/dtc_drc.lyrdb) -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
		> build/layout/klayout_drc.log 2>&1
	$(PYTHON) layout/count_markers.py build/layout/dtc_drc.lyrdb
	cd build/layout && $(MAGIC) ../../layout/magic_extract.tcl dtc.gds dtc dtc_lvs.spice > extract.log 2>&1
	cd build/layout && netgen -batch lvs "dtc_lvs.spice dtc" "../../circuits/dtc.sp dtc" \
		$(KIT)/netgen/sky130A_setup.tcl dtc_lvs.out > netgen.log 2>&1
	grep "Final result" -A1 build/layout/netgen.log
	grep -q "Circuits match uniquely" build/layout/dtc_lvs.out
	cd build/layout && $(MAGIC) ../../layout/magic_pex.tcl dtc.gds dtc dtc_pex.spice > pex.log 2>&1
	@echo "extracted: build/layout/dtc_pex.spice"

dtc-png: $(DTC_GDS)
	$(PYTHON) layout/plot.py $(DTC_GDS) doc/blocks/dtc_layout.png

pytest: all
	$(PYTHON) -m pytest -q tests

# Both configurations run even if the first fails, and the target fails if either does.
signoff: all $(DTC_GDS)
	@echo "open items (signoff/pending):"; cat signoff/pending
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/synth.toml; synth=$$?; \
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/dtc.toml && exit $$synth

test: pytest dtc-implant signoff

# doc/datasheet.md and its plots from the signoff run that make test leaves
datasheet: all
	$(PYTHON) -m benches.datasheet

clean:
	rm -rf build/settle build/loop build/loop-full build/vco_hold build/blocks build/logic build/signoff build/cosim build/layout
