# ochre-canceller: netlists, benches, tests and sign-off

CELLS := lnta_unit lnta_core mixer_quad tia_ota bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := rf_ac rf_balance rf_noise rf_blocker loops rx_tran unit
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlist test check signoff sim unit_table datasheet deps clean $(BENCHES)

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
$(BENCHES): netlist
	signoff sim signoff/rx.toml $@ --corner $(CORNER)

signoff: netlist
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
	  signoff sim signoff/rx.toml unit --corner $$corner | head -n 1; \
	done | tee build/unit_table.txt

# the README's results tables, from the last signoff run of signoff/rx.toml
# and make unit_table; RUN names the run in the README
SPEC_RUN ?= build/signoff/rx/spec
datasheet:
	PYTHONPATH=python $(PYTHON) -m receiver_measure.datasheet signoff/rx.limits.toml \
	  $(SPEC_RUN) build/unit_table.txt README.md "$(RUN)"
