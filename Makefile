# ochre-canceller: netlists, benches, tests and sign-off

CELLS := lnta_unit lnta_unit_sw lnta_core core_feed mixer_quad mixer_oct tia_ota tia_ota_hr bias_mirror bias_mirror_hr hr_comb gm_sense
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MODULES := lnta mixer tia hr_comb
OSDI := $(MODULES:%=build/model/%.osdi)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := rf_ac rf_balance rf_noise rf_blocker loops unit
CORNER ?= tt

# The project's Python packages live in its own virtual environment, whose
# python3 comes first on every recipe's PATH, so the posts that signoff runs
# find them too. A stock Debian python3 refuses pip outside one.
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3

.PHONY: rx_tran all netlist test check signoff sim rtl_test flow unit_table mixer_oct_records clocked_blocker hr_blocker clocked_noise_gain noise_density datasheet ratio_sweep tia_levers layout merged_core wiring layout_png deps clean $(BENCHES)

all: netlist

# signoff/rx.toml loads the model's modules into every simulation
netlist: $(NETLISTS) $(OSDI)

# gain_control behind its d_cosim wrapper, which gain_step loads into ngspice
COSIM := build/rtl/gain_control_cosim.vvp
netlist: $(COSIM)

$(COSIM): rtl/gain_control_cosim.sv rtl/gain_control.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s gain_control_cosim -o $@ $^

# xschem wants a writable ~/.xschem, so each netlist gets a home of its own
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem build/xschem_home/$*/.xschem
	cd build/xschem && HOME=$(CURDIR)/build/xschem_home/$* xschem -n -s -q -x \
	  --rcfile $(CURDIR)/xschem/xschemrc -o $(CURDIR)/build/xschem $(CURDIR)/$< > $*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

build/xschem/lnta_core.spice: xschem/lnta_unit.sch xschem/lnta_unit_sw.sch
build/xschem/gm_sense.spice: xschem/gm_sense_unit.sch

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# one bench at one corner while working: make rf_ac CORNER=ss_hot
# (make rx_tran is the whole-circuit transient at typical, the receiver's main job)
$(BENCHES): netlist merged_core model
	signoff sim signoff/rx.toml $@ --corner $(CORNER) $(SIM_FLAGS)

# The receiver's main job, which ends with a picture of the start and the
# baseband tones. It prints the deck's stage while ngspice runs and every
# row's figure and verdict, and fails only when the run gave no figures or no
# picture.
rx_tran: netlist merged_core model
	PYTHONPATH=python $(PYTHON) -m receiver_measure.main_job $(CORNER) build/rx_tran

# the unit bench reads devices by name, which the extracted core renumbers
unit: SIM_FLAGS = --schematic

# The configurations run side by side. signoff starts a configuration's runs
# in the order of its rows and holds a slot for each until it ends. Each
# receiver gets half the machine's cores and lnta_core a quarter, so about
# as many runs as cores share the machine. At twice the cores for each
# receiver some forty runs shared 8 cores, and a run then took 16 to 25%
# more CPU time than beside ten (Design notes, section CI time). lnta_core
# starts once make rc_extract has built its resistance extractions beside
# the receivers' first runs. Each log is printed whole once its run ends.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n / 2 > 1 ? n / 2 : 1 )))
CORE_JOBS ?= $(shell n=$$(nproc); echo $$(( n / 4 > 1 ? n / 4 : 1 )))
RECEIVER_CONFIGS := $(filter-out signoff/lnta_core.toml %.limits.toml,$(CONFIGS))
signoff: netlist layout merged_core model
	@mkdir -p build/signoff_logs; runs=""; for config in $(RECEIVER_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(SIGNOFF_JOBS) > build/signoff_logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	{ $(MAKE) --no-print-directory rc_extract && signoff run signoff/lnta_core.toml -j $(CORE_JOBS); } \
	  > build/signoff_logs/lnta_core.log 2>&1 & runs="$$runs $$!:lnta_core"; \
	status=0; for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "== signoff run signoff/$${run#*:}.toml"; cat build/signoff_logs/$${run#*:}.log; \
	done; exit $$status

# the tests run beside the sign-off, which saves their 100 s of wall time
check: netlist layout merged_core model
	@mkdir -p build; $(MAKE) --no-print-directory test > build/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tested=$$?; echo "== make test"; cat build/test.log; \
	[ $$status -eq 0 ] && [ $$tested -eq 0 ]
	@$(MAKE) --no-print-directory model_check model_check_hr

# the model's conversion gain against rx_tran's, from the same sign-off run
.PHONY: model_check model_check_hr
model_check:
	PYTHONPATH=python $(PYTHON) -m receiver_measure.model_check build/signoff/rx/spec

# the same for lnta_rx_hr, its model and rx_tran in signoff/rx_hr.toml
model_check_hr:
	PYTHONPATH=python $(PYTHON) -m receiver_measure.model_check build/signoff/rx_hr/spec

clean:
	rm -rf build

# the unit inverter at every corner, for the table in doc/design_notes.rst
unit_table: netlist
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim signoff/rx.toml unit --schematic --corner $$corner | head -n 1; \
	done | tee build/unit_table.txt

# the gm/T sensor at the sixteen points of the trim table, one after another,
# into build/gm_sense_points/table.md; benches/gm_sense_points.toml adds the
# points that are not locked corners. signoff sim exits 1 where a row of the
# sensor misses at a point, which the table shows, so the target fails only
# where a figure was not measured.
GM_SENSE_POINTS := ff_cold,ff_35,fs_27,tt,ss_cold,tt_1v75,sf_27,tt_40,ff_85,fs_1v7,tt_1v7,sf_1v7,tt_85,ss_27,tt_1v7_85,ss_hot
.PHONY: gm_sense_points
gm_sense_points: netlist
	@mkdir -p build
	signoff sim benches/gm_sense_points.toml gm_sense --corner $(GM_SENSE_POINTS) --samples 0 -j 1 \
	  --out build/gm_sense_points > build/gm_sense_points.log 2>&1 || \
	  { grep -q '^row [^ ]*, missed' build/gm_sense_points.log && ! grep -q ', not measured' build/gm_sense_points.log; } || \
	  { tail -n 5 build/gm_sense_points.log; exit 1; }
	PYTHONPATH=python $(PYTHON) -m receiver_measure.gm_sense build/gm_sense_points/spec/gm_sense build/gm_sense_points/table.md

# the sensor's error budget at tt: the bench's rows with their mismatch samples,
# then what-ifs on copies of the 20 tt samples with the mismatch of one part
# alone, into build/gm_sense_budget/parts/table.md
.PHONY: gm_sense_budget
gm_sense_budget: netlist
	@mkdir -p build
	signoff sim signoff/rx.toml gm_sense -j 2 --out build/gm_sense_budget/run > build/gm_sense_budget.log 2>&1 || \
	  { tail -n 5 build/gm_sense_budget.log; exit 1; }
	PYTHONPATH=python $(PYTHON) -m receiver_measure.gm_sense_budget build/gm_sense_budget/run build/gm_sense_budget/parts

# Both receivers in both trim states beside the sensor's decision at the 33
# points of the trim map, into build/trim_map/table.md and table.json.
# benches/trim_map_*.toml add the points that are not locked corners and the
# other state's benches, whose decks are records built here from the judged
# decks with the sensor's decision inverted on its way to trim. signoff/rx_hr.toml
# carries no sensor bench, so both tables take the sensor bench's columns from
# lnta_rx's run, where gm_sense runs alone beside the receiver, and each
# receiver's own decision from its rf_noise, rf_ac, rf_balance and power_split.
# As in gm_sense_points, a missed row fails the target only where a figure was
# not measured. make trim_map TRIM_MAP_POINTS=tt,ss_1v9_85 maps those points alone.
TRIM_MAP_POINTS := tt_1v7_m40,tt_1v9_m40,tt_1v7_27,tt_1v9_27,tt_1v7_55,tt_1v9_55,tt_1v7_85,tt_1v9_85,ss_cold,ss_1v9_m40,ss_1v7_27,ss_1v9_27,ss_1v7_55,ss_1v9_55,ss_hot,ss_1v9_85,ff_1v7_m40,ff_cold,ff_1v7_27,ff_1v9_27,ff_1v7_55,ff_1v9_55,ff_1v7_85,ff_1v9_85,tt,sf_1v8_27,fs_1v8_27,tt_1v8_40,tt_1v8_70,tt_1v8_85,ss_1v8_55,tt_1v8_27_res_low,tt_1v8_27_res_high
TRIM_MAP_JOBS ?= 2
TRIM_MAP_BENCHES := rf_noise rf_balance rf_ac power_split
TRIM_MAP_RECORDS := $(foreach receiver,rx rx_hr,$(TRIM_MAP_BENCHES:%=build/trim_map/decks/$(receiver)/%_other.sp))

build/trim_map/decks/rx/%_other.sp: benches/%.sp python/receiver_measure/trim_map.py
	PYTHONPATH=python $(PYTHON) -m receiver_measure.trim_map --other-deck $< $@

build/trim_map/decks/rx_hr/%_other.sp: benches/hr/%.sp python/receiver_measure/trim_map.py
	PYTHONPATH=python $(PYTHON) -m receiver_measure.trim_map --other-deck $< $@

# $(call trim_map_run,RECEIVER,BENCHES,POINTS), with its log in build/trim_map/RECEIVER.log
trim_map_run = signoff sim benches/trim_map_$(1).toml $(2) --corner $(3) --samples 0 -j $(TRIM_MAP_JOBS) \
	  --out build/trim_map/$(1) > build/trim_map/$(1).log 2>&1 || \
	  { grep -q '^row [^ ]*, missed' build/trim_map/$(1).log && ! grep -q ', not measured' build/trim_map/$(1).log; } || \
	  { tail -n 5 build/trim_map/$(1).log; exit 1; }
TRIM_MAP_RUNS := $(TRIM_MAP_BENCHES) $(TRIM_MAP_BENCHES:%=%_other)

.PHONY: trim_map trim_map_records
trim_map_records: $(TRIM_MAP_RECORDS)

trim_map: netlist merged_core model trim_map_records
	@mkdir -p build/trim_map
	$(call trim_map_run,rx,$(TRIM_MAP_RUNS) gm_sense,$(TRIM_MAP_POINTS))
	$(call trim_map_run,rx_hr,$(TRIM_MAP_RUNS),$(TRIM_MAP_POINTS))
	PYTHONPATH=python $(PYTHON) -m receiver_measure.trim_map build/trim_map/rx/spec build/trim_map/rx_hr/spec build/trim_map/table.md \
	  $(TRIM_MAP_POINTS)

# the eight-phase mixer's records at every corner: switch on-resistance against
# mixer_quad's, the bench LO's conduction slots, and the commutation with exact
# recombination weights, each run in build/mixer_oct/BENCH/CORNER
MIXER_OCT_BENCHES := mixer_ron lo_oct_edges hr_commutation
mixer_oct_records: netlist
	@for bench in $(MIXER_OCT_BENCHES); do \
	  for corner in $(RECORD_CORNERS); do \
	    mkdir -p build/mixer_oct/$$bench; \
	    signoff sim signoff/rx.toml $$bench --corner $$corner -j 1 --out build/mixer_oct/$$bench/$$corner \
	      > build/mixer_oct/$$bench/$$corner.log 2>&1 || { tail -n 5 build/mixer_oct/$$bench/$$corner.log; exit 1; }; \
	    head -n 1 build/mixer_oct/$$bench/$$corner.log; \
	  done; \
	done

# the wanted tone at LO + 1 MHz under a -20 dBm blocker 100 MHz below the LO, a record at tt and ss_hot
clocked_blocker: netlist merged_core
	@for corner in tt ss_hot; do \
	  signoff sim signoff/rx.toml clocked_blocker --corner $$corner || exit 1; \
	done

# a -30 dBm blocker at 3 LO + 1 MHz on the wanted channel, both receivers at tt and
# ss_hot, each run in build/hr_blocker/CONFIG/CORNER
hr_blocker: netlist merged_core
	@for config in rx rx_hr; do \
	  for corner in tt ss_hot; do \
	    mkdir -p build/hr_blocker/$$config; \
	    signoff sim signoff/$$config.toml hr_blocker --corner $$corner -j 1 --out build/hr_blocker/$$config/$$corner \
	      > build/hr_blocker/$$config/$$corner.log 2>&1 || { tail -n 5 build/hr_blocker/$$config/$$corner.log; exit 1; }; \
	    head -n 1 build/hr_blocker/$$config/$$corner.log; \
	  done; \
	done

# the README's results tables and doc/datasheet_figures.rst, from the last
# signoff run of signoff/rx.toml, make unit_table and the record of
# make power_split where it exists; RUN names the run
SPEC_RUN ?= build/signoff/rx/spec
CORE_RUN ?= build/signoff/lnta_core/spec
HR_RUN ?= build/signoff/rx_hr/spec
DATASHEET_RECORDS ?= $(wildcard build/power_split/*/spec)
DATASHEET_HR_RECORDS ?= $(wildcard build/power_split_hr/*/spec)
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet needs RUN="name of the run"'; exit 1; }
	PYTHONPATH=python $(PYTHON) -m receiver_measure.datasheet signoff/rx.limits.toml \
	  $(SPEC_RUN) build/unit_table.txt README.md "$(RUN)" $(CORE_RUN) $(HR_RUN)
	PYTHONPATH=python $(PYTHON) -m receiver_measure.datasheet_figures signoff/rx.limits.toml \
	  $(SPEC_RUN) build/unit_table.txt doc/datasheet_figures.rst "$(RUN)" --core-run $(CORE_RUN) \
	  $(DATASHEET_RECORDS:%=--records %) --hr-run $(HR_RUN) $(DATASHEET_HR_RECORDS:%=--hr-records %)

# the gm ratio, Rf and C_lag choice rerun on the schematic at tt and ss_hot,
# each point with its own configuration under build/ratio_sweep
ratio_sweep: netlist
	PYTHONPATH=python $(PYTHON) -m receiver_measure.ratio_sweep build/xschem/lnta_core.spice \
	  signoff/rx.toml build/ratio_sweep doc/ratio_sweep.rst

# the TIA's baseband noise levers on the schematic core at tt and ss_hot, from
# the landed TIA to the chosen one and three side points, each point a copy
# of the project under build/tia_levers that netlists itself
tia_levers:
	PYTHONPATH=python $(PYTHON) -m receiver_measure.tia_levers signoff/rx.toml build/tia_levers doc/tia_levers.rst

# gain_control's testbench and reset test in Icarus, on the model's Gm
rtl_test: model
	signoff sim signoff/rx.toml gain_logic --corner tt

# gain_control through the stock OpenROAD flow, into build/flow/gain_control
flow:
	flow/gain_control/run

# the behavioural model's Verilog-A, compiled for ngspice's OSDI loader
.PHONY: model
model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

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

# Magic's resistance extraction of the drawn core in each style that the
# corners use (nominal, hrhc for ss_cold and ss_hot, lrlc), side by side.
# ir_drop takes these rather than extracting again at every corner.
RC_EXTRACTIONS := $(foreach style,nominal hrhc lrlc,build/extracted/rc/$(style)/layout.sha256)
.PHONY: rc_extract
rc_extract: $(RC_EXTRACTIONS)

$(RC_EXTRACTIONS) &: build/layout/lnta_core.gds python/receiver_measure/ir_drop.py signoff/lnta_core.limits.toml
	PYTHONPATH=python $(PYTHON) -m receiver_measure.ir_drop --extract

# supply drop and Gm of the drawn core with Magic's resistance extraction,
# one corner a run: make ir_drop CORNER=ff_cold
.PHONY: ir_drop
ir_drop: netlist layout rc_extract
	signoff sim signoff/lnta_core.toml ir_drop --corner $(CORNER) -j 1 --out build/ir_drop/$(CORNER)

# extracted wiring capacitance of the core's output nets
wiring: layout netlist
	signoff extract signoff/lnta_core.toml lnta_core
	PYTHONPATH=python $(PYTHON) -m receiver_measure.wiring build/extracted/lnta_core.spice \
	  am_out out_p out_n --difference out_p out_n

# the layout picture in doc/, drawn by KLayout's Python module
PYTHON_EXE ?= python3
layout_png: layout
	$(PYTHON_EXE) layout/lnta_core_png.py build/layout/lnta_core.gds doc/lnta_core_layout.png

# linearity records of the extracted core: two tones and 1 dB compression at one corner
# (CORNER=ss_hot). Each level is a run of its own, three at a time, and the sweep is
# measured from their folders.
TWOTONE_LEVELS ?= -35,-32.5,-30
TWOTONE_HR_LEVELS ?= -35,-30
TWOTONE_JOBS ?= 3
COMPRESSION_LEVELS ?= -40,-24,-20,-18,-16,-14,-12,-10,-8
TWOTONE_CORNER := $(or $(CORNER),tt)
COMPRESSION_CORNER := $(or $(CORNER),ff_cold)

.PHONY: twotone twotone_transistors twotone_model twotone_hr compression

twotone: twotone_transistors twotone_model

twotone_transistors: netlist merged_core
	signoff sim signoff/rx.toml twotone --corner $(TWOTONE_CORNER) --at level=$(TWOTONE_LEVELS) -j $(TWOTONE_JOBS) \
	  --out build/twotone/$(TWOTONE_CORNER)
	PYTHONPATH=python $(PYTHON) -m receiver_measure.linearity twotone build/twotone/$(TWOTONE_CORNER)/spec/twotone $(TWOTONE_LEVELS)

twotone_hr: netlist merged_core
	signoff sim signoff/rx_hr.toml twotone --corner $(TWOTONE_CORNER) --at level=$(TWOTONE_HR_LEVELS) -j $(TWOTONE_JOBS) \
	  --out build/twotone_hr/$(TWOTONE_CORNER)
	PYTHONPATH=python $(PYTHON) -m receiver_measure.linearity twotone_hr build/twotone_hr/$(TWOTONE_CORNER)/spec/twotone $(TWOTONE_HR_LEVELS)

# the plot in doc/ is drawn at tt alone
twotone_model: netlist merged_core model
	signoff sim signoff/rx.toml model --corner $(TWOTONE_CORNER) -j 1 --out build/twotone_model/$(TWOTONE_CORNER)
	if [ $(TWOTONE_CORNER) = tt ]; then \
	  PYTHONPATH=python $(PYTHON) -m receiver_measure.twotone_plot build/twotone_model/tt/spec/model/tt doc/twotone.png \
	    build/twotone/tt/spec/twotone/tt_level_*; fi

# where lnta_rx's IM3 comes from at the judged tones (-30 dBm, LO + 1.0 and
# + 1.2 MHz): the mixer and TIAs behind the core's Norton currents at RF and
# behind the same currents at baseband, each with one part linear at a time
# (benches/diagnosis/im3_split.toml), beside the receiver's own two-tone run.
# Two simulations run at a time, about 80 minutes a corner at ss_hot, into
# build/im3_split/CORNER/table.txt. A record outside CI.
IM3_SPLIT_CORNERS ?= ss_hot
.PHONY: im3_split
im3_split: netlist merged_core
	PYTHONPATH=python $(PYTHON) -m receiver_measure.im3_split run build/im3_split $(IM3_SPLIT_CORNERS)

compression: netlist merged_core
	signoff sim signoff/rx.toml compression --corner $(COMPRESSION_CORNER) --at level=$(COMPRESSION_LEVELS) -j $(TWOTONE_JOBS) \
	  --out build/compression/$(COMPRESSION_CORNER)
	PYTHONPATH=python $(PYTHON) -m receiver_measure.linearity compression build/compression/$(COMPRESSION_CORNER)/spec/compression $(COMPRESSION_LEVELS)

# datasheet records: the band plots and baseband noise at four corners, the
# power split at tt, the noise density at tt and ss_hot, and the xschem
# pictures. Each signoff sim gets an --out folder of its own, so that the same
# bench run by hand at the same time does not spoil it.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold

# one record run of signoff/rx.toml, $(call record_run,BENCH,CORNER,OUT), with its log in OUT.log
# signoff sim exits 1 for a missed row as well, which the noise rows can be at
# the slow corners, so a record run fails only where a row was not measured or
# none was judged.
define record_run
signoff sim signoff/rx.toml $(1) --corner $(2) -j 1 --out $(3) > $(3).log 2>&1 || \
  { grep -q '^row [^ ]*, missed' $(3).log && ! grep -q ', not measured' $(3).log; } || \
  { tail -n 5 $(3).log; echo "$(1) at $(2) failed, see $(3).log"; exit 1; }; \
head -n 1 $(3).log
endef

.PHONY: plots bb_noise power_split pictures

plots: netlist merged_core
	@for bench in rf_ac rf_noise; do \
	  for corner in $(RECORD_CORNERS); do \
	    mkdir -p build/plots/$$bench; \
	    $(call record_run,$$bench,$$corner,build/plots/$$bench/$$corner); \
	  done; \
	done
	PYTHONPATH=python $(PYTHON) -m receiver_measure.plots build/plots signoff/rx.limits.toml doc

bb_noise: netlist merged_core
	@for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/rx.toml bb_noise --corner $$corner -j 1 --out build/bb_noise/$$corner || exit 1; \
	done

power_split: netlist merged_core
	signoff sim signoff/rx.toml power_split --corner tt -j 1 --out build/power_split/tt
	signoff sim signoff/rx_hr.toml power_split --corner tt -j 1 --out build/power_split_hr/tt

# the held-on receiver with ideal supplies and through 1 nH and 0.1 ohm in
# each of vdd and vss, side by side at tt and ss_hot
SUPPLY_LEADS_CORNERS := tt,ss_hot
.PHONY: supply_leads
supply_leads: netlist merged_core
	signoff sim signoff/rx.toml supply_leads --corner $(SUPPLY_LEADS_CORNERS) --at lead=0,1 -j 1 --out build/supply_leads
	PYTHONPATH=python $(PYTHON) -m receiver_measure.supply_leads build/supply_leads/table.txt \
	  build/supply_leads/spec/supply_leads $(SUPPLY_LEADS_CORNERS)

# the I OTA's noise gain with the LO running at 40 and 80 kHz and at 1 MHz, a
# record beside rf_noise's figure at tt and ss_hot. Each corner runs rf_noise and
# then the record, both corners at once, so two simulations run at a time.
NOISE_GAIN_CORNERS := tt ss_hot
clocked_noise_gain: netlist merged_core
	@mkdir -p build/clocked_noise_gain; pids=""; for corner in $(NOISE_GAIN_CORNERS); do \
	  ( $(call record_run,rf_noise,$$corner,build/clocked_noise_gain/rf_noise_$$corner); \
	    $(call record_run,clocked_noise_gain,$$corner,build/clocked_noise_gain/$$corner) ) & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; test $$status = 0
	PYTHONPATH=python $(PYTHON) -m receiver_measure.noise_gain build/clocked_noise_gain/table.txt \
	  build/clocked_noise_gain $(NOISE_GAIN_CORNERS)

# every path OTA's noise gain into I of lnta_rx_hr with the LO running, a record
# beside its rf_noise's figures at tt and ss_hot (signoff/rx_hr.toml). The
# corners run one after another, because two signoff sim calls of one bench
# at once spoil each other; the record takes about two hours a corner.
HR_NOISE_GAIN_CORNERS := tt ss_hot
hr_record_run = $(subst signoff/rx.toml,signoff/rx_hr.toml,$(call record_run,$(1),$(2),$(3)))
.PHONY: hr_noise_gain
hr_noise_gain: netlist merged_core
	@mkdir -p build/hr_noise_gain; for corner in $(HR_NOISE_GAIN_CORNERS); do \
	  $(call hr_record_run,rf_noise,$$corner,build/hr_noise_gain/rf_noise_$$corner); \
	  $(call hr_record_run,clocked_noise_gain,$$corner,build/hr_noise_gain/$$corner); \
	done
	PYTHONPATH=python $(PYTHON) -m receiver_measure.hr_noise_gain build/hr_noise_gain/table.txt \
	  build/hr_noise_gain $(HR_NOISE_GAIN_CORNERS)

# the I output's noise density of rf_noise's estimate at tt and ss_hot, into doc/
NOISE_DENSITY_CORNERS := tt ss_hot
noise_density: netlist merged_core
	@mkdir -p build/noise_density; for corner in $(NOISE_DENSITY_CORNERS); do \
	  $(call record_run,rf_noise,$$corner,build/noise_density/$$corner); \
	done
	PYTHONPATH=python $(PYTHON) -m receiver_measure.noise_density_plot doc/rf_noise_density.png \
	  $(foreach corner,$(NOISE_DENSITY_CORNERS),build/noise_density/$(corner)/spec/rf_noise/$(corner))

# xschem exports PNG only to a display: this needs xvfb-run (Debian package xvfb)
pictures:
	PYTHONPATH=python $(PYTHON) -m receiver_measure.pictures doc

# each gain mode's S11 and Gm (rf_ac), NF (rf_noise) and the model's IIP3 at
# every corner, into doc/gain_modes.rst; RUN names the run. signoff sim still
# judges the rows, which the reduced modes miss by design (Gm), so a bench
# fails here only where a row was not measured.
GAIN_CODES := 0,1,2
GAIN_MODE_CORNERS := tt,ss_cold,ss_hot,ff_cold
GAIN_MODE_BENCHES := rf_ac rf_noise model
GAIN_MODE_FLAGS ?=
GAIN_MODE_JOBS ?= 2
.PHONY: gain_modes
gain_modes: netlist merged_core model
	@test -n "$(RUN)" || { echo 'make gain_modes needs RUN="name of the run"'; exit 1; }
	@mkdir -p build/gain_modes; for bench in $(GAIN_MODE_BENCHES); do \
	  rm -rf build/gain_modes/$$bench; \
	  signoff sim signoff/rx.toml $$bench --corner $(GAIN_MODE_CORNERS) --at gain_code=$(GAIN_CODES) -j $(GAIN_MODE_JOBS) \
	    $(GAIN_MODE_FLAGS) --out build/gain_modes/$$bench > build/gain_modes/$$bench.log 2>&1 || \
	    { grep -q '^row [^ ]*, missed' build/gain_modes/$$bench.log && ! grep -q ', not measured' build/gain_modes/$$bench.log; } || \
	    { tail -n 5 build/gain_modes/$$bench.log; echo "$$bench failed, see build/gain_modes/$$bench.log"; exit 1; }; \
	  head -n 12 build/gain_modes/$$bench.log; \
	done
	PYTHONPATH=python $(PYTHON) -m receiver_measure.gain_modes build/gain_modes doc/gain_modes.rst "$(RUN)"

# The starts with gm_sense in the receiver at tt and ss_hot, a record beside
# the starts that carry its port behaviour. Each sensed deck is its start deck
# with the whole receiver in place of lnta_rx_path and the port, and each pair
# is compared in build/start_records/RECEIVER_CORNER.md. The port runs judge
# the rows, so a run fails the target only where a row was not measured.
START_RECORD_CORNERS := tt ss_hot
SENSOR_DECK = sed -e '1s/:/ with gm_sense in the receiver, a record:/' \
	  -e '/^\.include benches\/common\/sense_port\.spice/d' -e '/^\* gm_sense stands as its port behaviour/d' \
	  -e '/^xport /,/^+ conductance=/d' -e 's/seg_en_1 trim ib_s ibias vdd 0 $(1)_path$$/seg_en_1 sense_en weak trim ibias vdd 0 $(1)/' \
	  -e '/^save \|^wrdata /s/v(ib_s)/v(xrx.ib_s)/g' $(2) > $(3) && grep -q ' $(1)$$' $(3) && ! grep -q '^xport' $(3)
.PHONY: start_records
start_records: netlist merged_core model
	@mkdir -p build/start_records
	$(call SENSOR_DECK,lnta_rx,benches/rx_tran.sp,build/start_records/rx_tran_sensor.sp)
	$(call SENSOR_DECK,lnta_rx_hr,benches/hr/rx_tran.sp,build/start_records/rx_hr_tran_sensor.sp)
	@for corner in $(START_RECORD_CORNERS); do \
	  for receiver in rx rx_hr; do \
	    out=build/start_records/$$receiver; \
	    signoff sim signoff/$$receiver.toml rx_tran --corner $$corner -j 1 --out $$out/port/$$corner \
	      > $$out/port_$$corner.log 2>&1 || \
	      { grep -q '^row [^ ]*, missed' $$out/port_$$corner.log && ! grep -q ', not measured' $$out/port_$$corner.log; } || \
	      { tail -n 5 $$out/port_$$corner.log; exit 1; }; \
	    signoff sim benches/start_records_$$receiver.toml rx_tran_sensor --corner $$corner -j 1 --out $$out/sensor/$$corner \
	      > $$out/sensor_$$corner.log 2>&1 || { tail -n 5 $$out/sensor_$$corner.log; exit 1; }; \
	    PYTHONPATH=python $(PYTHON) -m receiver_measure.start_compare $$out/port/$$corner/spec/rx_tran/$$corner \
	      $$out/sensor/$$corner/spec/rx_tran_sensor/$$corner "$$receiver at $$corner" build/start_records/$${receiver}_$$corner.md || exit 1; \
	  done; \
	done
