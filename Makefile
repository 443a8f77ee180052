# ochre-canceller: netlists, benches, tests and sign-off

CELLS := lnta_unit lnta_core mixer_quad tia_ota bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := rf_ac rf_balance rf_noise rf_blocker loops rx_tran unit
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlist test check signoff sim unit_table clocked_blocker datasheet ratio_sweep layout merged_core wiring layout_png deps clean $(BENCHES)

all: netlist

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so each netlist gets a home of its own
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem build/xschem_home/$*/.xschem
	cd build/xschem && HOME=$(CURDIR)/build/xschem_home/$* xschem -n -s -q -x \
	  --rcfile $(CURDIR)/xschem/xschemrc -o $(CURDIR)/build/xschem $(CURDIR)/$< > $*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

build/xschem/lnta_core.spice: xschem/lnta_unit.sch

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while working: make rf_ac CORNER=ss_hot
# (make rx_tran is the whole-circuit transient at typical, the receiver's main job)
$(BENCHES): netlist merged_core
	signoff sim signoff/rx.toml $@ --corner $(CORNER) $(SIM_FLAGS)

# the unit bench reads devices by name, which the extracted core renumbers
unit: SIM_FLAGS = --schematic

signoff: netlist layout merged_core
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: netlist test signoff

clean:
	rm -rf build

# the unit inverter at every corner, for the table in doc/design_notes.rst
unit_table: netlist
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim signoff/rx.toml unit --schematic --corner $$corner | head -n 1; \
	done | tee build/unit_table.txt

# the wanted tone at LO + 1 MHz under a -20 dBm blocker 100 MHz below the LO, a record at tt and ss_hot
clocked_blocker: netlist merged_core
	@for corner in tt ss_hot; do \
	  signoff sim signoff/rx.toml clocked_blocker --corner $$corner || exit 1; \
	done

# the README's results tables, from the last signoff run of signoff/rx.toml
# and make unit_table; RUN names the run in the README
SPEC_RUN ?= build/signoff/rx/spec
datasheet:
	PYTHONPATH=python $(PYTHON) -m receiver_measure.datasheet signoff/rx.limits.toml \
	  $(SPEC_RUN) build/unit_table.txt README.md "$(RUN)"

# the gm ratio, Rf and C_lag choice rerun on the schematic at tt and ss_hot,
# each point with its own configuration under build/ratio_sweep
ratio_sweep: netlist
	PYTHONPATH=python $(PYTHON) -m receiver_measure.ratio_sweep build/xschem/lnta_core.spice \
	  signoff/rx.toml build/ratio_sweep doc/ratio_sweep.rst

# the drawn LNTA core, from the Magic script; GDS under build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/lnta_core.gds

build/layout/lnta_core.gds: layout/lnta_core.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/lnta_core.log 2>&1
	@grep -q 'lnta_core bounding box' build/layout/lnta_core.log || { rm -f $@; echo "magic did not finish (see build/layout/lnta_core.log)"; exit 1; }

# the extracted core with its parallel fingers merged, which signoff/rx.toml simulates
merged_core: build/extracted/lnta_core_merged.spice

build/extracted/lnta_core_merged.spice: build/layout/lnta_core.gds build/xschem/lnta_core.spice python/receiver_measure/fingers.py
	signoff extract signoff/lnta_core.toml lnta_core
	PYTHONPATH=python $(PYTHON) -m receiver_measure.fingers build/extracted/lnta_core.spice \
	  build/xschem/lnta_core.spice lnta_core $@

# extracted wiring capacitance of the core's output nets
wiring: layout netlist
	signoff extract signoff/lnta_core.toml lnta_core
	PYTHONPATH=python $(PYTHON) -m receiver_measure.wiring build/extracted/lnta_core.spice \
	  am_out out_p out_n --difference out_p out_n

# the layout picture in doc/, drawn by KLayout's Python module
PYTHON_EXE ?= python3
layout_png: layout
	$(PYTHON_EXE) layout/lnta_core_png.py build/layout/lnta_core.gds doc/lnta_core_layout.png
