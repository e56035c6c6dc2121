# ---------------------------------------------------------------------------
# Makefile  project build and test targets
# ---------------------------------------------------------------------------

BUILD       := build
PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= python3
CONFIG      := signoff/athbridge.toml
CORE_CONFIG := signoff/core.toml

.PHONY: all check test signoff conversion check-tcl clean cards layout plots-layout

all: sequencer cards layout

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

# Unit tests first, then the whole sign-off. Only SIGNOFF PASS is signed off;
# SIGNOFF OPEN means that every failing item is in signoff/pending.
check: test signoff

test: check-tcl check-rtl lint-rtl

check-tcl:
	tclsh tests/all.tcl

# Both configurations run, and either one failing fails the target.
signoff: all
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(CORE_CONFIG) || status=1; \
	exit $$status

# Reduced conversion at typical, both ends of the range.
conversion: all
	signoff sim $(CONFIG) conversion --corner tt --samples 0 --at imbalance=-0.02,0.02

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Derived HV cards for the stand-in
# ---------------------------------------------------------------------------

CARDS := $(BUILD)/cards/cornerMOShv.lib

cards: $(CARDS)

$(CARDS): tcl/derive_cards.tcl tcl/ngrun.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh tcl/derive_cards.tcl $(BUILD)/cards

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

LAYOUT := $(BUILD)/layout/core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r layout/core.py

plots-layout: $(LAYOUT)
	mkdir -p doc/plots
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/snapshot.py $(LAYOUT) doc/plots/core_layout.png

# Datasheet charts, committed under doc/plots. The phase-margin chart reads
# the tables of the last `make signoff`.
.PHONY: plots

plots: plots-layout
	tclsh tcl/plots.tcl doc/plots

# ---------------------------------------------------------------------------
# Records outside CI
# ---------------------------------------------------------------------------
# Each runs stand-in conversions on the derived cards at typical and leaves
# its figures in build/records/NAME/spec/values.csv.

RECORDS    := $(BUILD)/records
STANDIN_AT := signoff sim $(CONFIG) standin_record --samples 0
STANDIN    := $(STANDIN_AT) --corner tt
ENDS       := --at imbalance=-0.02,0.02

.PHONY: standin sweep cable reltol fairness settings trips mechanisms soak

# both ends of the range
standin: all
	$(STANDIN) --out $(RECORDS)/standin $(ENDS)

# five points over the range
sweep: all
	$(STANDIN) --out $(RECORDS)/sweep --at imbalance=-0.02,-0.01,0,0.01,0.02

# design review finding 1: 10 pF of cable against the rows' 100 pF
cable: all
	$(STANDIN) --out $(RECORDS)/cable --at ccable=10p $(ENDS)

# ten times tighter reltol, against the standin record
reltol: all
	$(STANDIN) --out $(RECORDS)/reltol --at imbalance=0.02 -D standin_extra="-option reltol=1e-4"

# The decks' simulator setting against a reference with reltol 1e-4 (gear,
# 50 ns step limit, the default chgtol, the fine steps through every trip)
# at three corners and both ends; tcl/settings.tcl prints both M3 readings
# of each run and fails where the deck's M3 from OUT lies more than 20 ppm
# FS from the reference's, or its ramp reading more than 30.
SETTINGS_CORNERS   := tt ss_cold ff_hot
SETTINGS_CORNERS_LIST := tt,ss_cold,ff_hot
SETTINGS_REFERENCE := -option reltol=1e-4 -option chgtol=1e-14 -option method=gear -param tmax=50n -param every_trip=1

settings: all
	$(STANDIN_AT) -j 6 --corner $(SETTINGS_CORNERS_LIST) --at imbalance=-0.02,0.02 --out $(RECORDS)/settings/reference -D standin_extra="$(SETTINGS_REFERENCE)"
	$(STANDIN_AT) -j 6 --corner $(SETTINGS_CORNERS_LIST) --at imbalance=-0.02,0.02 --out $(RECORDS)/settings/deck
	tclsh tcl/settings.tcl $(RECORDS)/settings $(SETTINGS_CORNERS)

# The comparator's trip delay after twelve dump-sized steps
# (benches/trip_timing.sp) on the decks' setting, with its fine steps
# through every trip, and on a reference of reltol 1e-5 with a 0.5 ns step
# limit throughout, at the three corners of the settings record; each run
# prints the median delay, its spread and the trips taken early.
TRIP_AT        := signoff sim $(CONFIG) trip_timing --samples 0 --corner $(SETTINGS_CORNERS_LIST)
TRIP_REFERENCE := -option reltol=1e-5 -param tmax=0.5n -param fine_steps=0

trips: all
	$(TRIP_AT) --out $(RECORDS)/trips/deck
	$(TRIP_AT) --out $(RECORDS)/trips/reference -D standin_extra="$(TRIP_REFERENCE)"

# design review finding 23: stand-in conversions at points off the tuned
# ones, one a line of POINT:IMBALANCE:CLOCK_SHIFT:IREF_SCALE:RLEAD, with the
# process, supply and temperature of POINT in benches/soak.toml, on the
# decks' setting; tcl/soak.tcl fails unless every one runs through and
# decodes.
SOAK_CONFIG := benches/soak.toml
SOAK_JOBS   ?= 6
SOAK_POINTS := soak_01:0.013:0.1:0.9:30 \
              soak_02:-0.017:-0.1:1.1:50 \
              soak_03:0.005:0.1:1.1:20 \
              soak_04:0.02:-0.1:0.9:10 \
              soak_05:0.019:-0.1:0.9:50 \
              soak_06:-0.011:0.1:0.9:10 \
              soak_07:0.007:0.05:1.05:40 \
              soak_08:-0.004:-0.05:0.95:25 \
              soak_09:-0.019:-0.1:1.1:50 \
              soak_10:0.015:0.1:1.1:15 \
              soak_11:-0.009:0.1:0.9:50 \
              soak_12:0.001:-0.1:0.9:35 \
              soak_13:0.02:0.1:1.1:10
SOAK_NAMES  := $(foreach point,$(SOAK_POINTS),$(firstword $(subst :, ,$(point))))

soak: all
	mkdir -p $(RECORDS)/soak
	printf '%s\n' $(SOAK_POINTS) | xargs -P $(SOAK_JOBS) -I POINT sh -c \
	  'IFS=:; set -- $$0; signoff sim $(SOAK_CONFIG) standin_record --corner $$1 --samples 0 --at imbalance=$$2 --at clock_shift=$$3 --at iref_scale=$$4 --at rlead=$$5 --out $(RECORDS)/soak/$$1 > $(RECORDS)/soak/$$1.log 2>&1' POINT || true
	tclsh tcl/soak.tcl $(RECORDS)/soak $(SOAK_NAMES) > $(RECORDS)/soak/soak.txt; status=$$?; cat $(RECORDS)/soak/soak.txt; exit $$status

# Size of each mechanism of the model at the three corners: the model bench,
# then tcl/mechanisms.tcl on its parameter files, one mechanism off at a time.
MECHANISM_CORNERS := tt ss_cold ff_hot

mechanisms: all
	for corner in $(MECHANISM_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(RECORDS)/mechanisms/$$corner || exit 1; \
	  tclsh tcl/mechanisms.tcl $(RECORDS)/mechanisms/$$corner/spec/model/$$corner | tee $(RECORDS)/mechanisms/$$corner/mechanisms.txt || exit 1; \
	done

# block benches on the kit's cards and on the derived cards
FAIRNESS_BENCHES := integrator comparator level_shifter noise

fairness: all
	for bench in $(FAIRNESS_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out $(RECORDS)/fairness/kit_$$bench || exit 1; \
	  signoff sim $(CONFIG) standin_block --corner tt --samples 0 -D standin_deck=$$bench --out $(RECORDS)/fairness/derived_$$bench || exit 1; \
	done

# ---------------------------------------------------------------------------
# Crossings outside CI
# ---------------------------------------------------------------------------
# Each block's shortest bench at the corners of benches/crossings.toml, one
# corner a call. The conversions simulate the extracted core.

CROSSINGS         := benches/crossings.toml
CROSSING_CORNERS  := slow_cold_low fast_hot_low slow_mos_fast_passives fast_mos_slow_passives \
                     slow_cold_high slow_hot_low slow_hot_high fast_cold_low fast_cold_high
CROSSING_BENCHES  := integrator comparator level_shifter noise

.PHONY: crossings

crossings: all
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 --out $(RECORDS)/crossings/$${bench}_$$corner || exit 1; \
	  done; \
	done
	pids=""; for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) standin_record --corner $$corner --samples 0 --at imbalance=-0.02,0.02 --out $(RECORDS)/crossings/standin_conversion_$$corner & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------

SEQUENCER_RTL   := rtl/sequencer.sv
SEQUENCER_TB    := tests/sequencer_tb.sv
SEQUENCER_LIB   := $(BUILD)/sequencer.so
SEQUENCER_WORK  := $(BUILD)/vlnggen
SEQUENCER_LIBS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
SEQUENCER_CELLS := $(SEQUENCER_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
FRONTEND_MODEL  := model/frontend.sv
FRONTEND_TT     := tests/cases/frontend_tt.txt

.PHONY: sequencer check-rtl lint-rtl synth-rtl sequencer-cosim model-params

sequencer: $(SEQUENCER_LIB)

# Given only a .sv source, vlnggen names its library ".so" and its work
# folder "_obj_dir" in the current folder, so it runs in a folder of its own
# and the library is renamed. ngspice exits 0 even when vlnggen stops, so
# the missing library is what fails the rule.
$(SEQUENCER_LIB): $(SEQUENCER_RTL)
	rm -rf $(SEQUENCER_WORK) $@
	mkdir -p $(SEQUENCER_WORK)
	cd $(SEQUENCER_WORK) && ngspice vlnggen $(CURDIR)/$(SEQUENCER_RTL)
	mv $(SEQUENCER_WORK)/.so $@

# The RTL has no timescale of its own and takes the testbench's.
check-rtl:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/sequencer_tb.vvp $(SEQUENCER_TB) $(SEQUENCER_RTL) $(FRONTEND_MODEL)
	vvp -n -N $(BUILD)/sequencer_tb.vvp +frontend=$(FRONTEND_TT)

lint-rtl:
	verilator --lint-only -Wall $(SEQUENCER_RTL)

synth-rtl:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/sequencer_synth.log \
	  -p 'read_slang $(SEQUENCER_RTL); synth -top sequencer; dfflibmap -liberty $(SEQUENCER_CELLS); abc -liberty $(SEQUENCER_CELLS); opt_clean; tee -o $(BUILD)/sequencer_cells.txt stat -liberty $(SEQUENCER_CELLS)'

# Gate netlist of kit cells, which benches/logic_power.tcl simulates on
# transistors. The purge leaves no assigns between nets.
SEQUENCER_GATES := $(BUILD)/logic/sequencer_cells.v

sequencer: $(SEQUENCER_GATES)

$(SEQUENCER_GATES): $(SEQUENCER_RTL)
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/logic/sequencer_cells.log \
	  -p 'read_slang $(SEQUENCER_RTL); synth -top sequencer; dfflibmap -liberty $(SEQUENCER_CELLS); abc -liberty $(SEQUENCER_CELLS); opt_clean -purge; write_verilog -noattr $@'

# Front-end parameters at typical and +2 % for the sequencer testbench,
# written by the model bench's block simulations. The file is committed.
MODEL_RUN := build/signoff/athbridge.sim.model/spec/model/tt

model-params: all
	signoff sim signoff/athbridge.toml model --corner tt
	{ echo '# frontend_tt.txt  front-end model parameters, typical, +2 %'; \
	  echo '# Generated by make model-params from the block simulations of the'; \
	  echo '# model bench at tt. Do not edit.'; \
	  cat $(MODEL_RUN)/frontend_p0_0200.txt; } > tests/cases/frontend_tt.txt

# Plain ngspice run of the co-simulation bench at the typical supplies, with
# $ROOT written in as signoff does.
sequencer-cosim: $(SEQUENCER_LIB)
	mkdir -p $(BUILD)/sequencer_cosim
	sed 's|$$ROOT|$(CURDIR)|g; 1a .param vdd=3.3 vddd=1.2' benches/sequencer_cosim.sp > $(BUILD)/sequencer_cosim/run.sp
	cd $(BUILD)/sequencer_cosim && ngspice -b run.sp > run.log 2>&1; status=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; exit $$status
