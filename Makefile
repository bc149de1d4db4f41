# sdm: second-order switched-capacitor delta-sigma modulator, SKY130 1.8 V.
#
#   make tran MODE=fast|low CORNER=... TRI=0|1                 whole modulator on transistors
#   make wake MODE=fast|low CORNER=...                          power-down release, tail currents
#   make settle CORNER=...                                      first integrator settling
#   make ota CORNER=... MODE=...                                OTA loops (ota1_ac, ota2_ac)
#   make pd CORNER=...                                          power-down current
#   make sndr MODE=fast|low CORNER=... TRI=0|1                 model: spectrum, SNDR vs amplitude
#   make sweep CORNER=...                                       model: SNDR over the 14 tones
#   make finegrid CORNER=...                                    model: peak on a 0.1 dB grid
#   make attempts                                               model: the SNDR rows' three attempts
#   make thresholds CORNER=... THR="P,N ..." [MODE=...]          model, TRI = 1, at given thresholds
#   make noisetable                                             noise at int1 by source, tt and ss_hot
#   make decim TRI=0|1                                          decimator bench and reset test
#   make flow                                                   decimator through the stock flow
#   make layout | drc | lvs | pex CORNER=...                    the drawn first integrator
#   make leaves                                                 its leaves extracted, fingers merged
#   make crossings                                              block benches at the crossings
#   make dcsweep CORNER=... [TRI=1] [VICM=0.8]                  modulator at seven DC levels
#   make refsweep [CORNER=ss_hot]                               extracted int1 against reference source
#   make test                                                   the measurement tests (pytest)
#   make check                                                  the tests, then signoff run on
#                                                               every configuration in signoff/
# Results of `signoff sim` land in build/sim/TARGET-CORNER[-MODE]/ (spec/table.md, spec/values.csv,
# each run's deck and log). A run's target prints its figures and the rows of its own mode, and
# ends with status 0 once the run completed; a row's verdict is signoff run's.

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/sdm.toml
LIMITS := signoff/sdm.limits.toml

MODE ?= fast
CORNER ?= tt
TRI ?= 0
MODES := fast low
TRIS := 0 1
# the corner names of the specification, read from its limits file
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1; next} c && /^name *=/{gsub(/[" ]/,"",$$0); sub(/name=/,"",$$0); print; c=0}' $(LIMITS))
# every configuration in signoff/ (the project's own, not the included limits)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LP_fast := 0
LP_low := 1

.PHONY: help tran wake settle ota pd test check check-mode check-corner check-tri sndr decim layout leaves drc lvs \
	pex crossings dcsweep sweep finegrid refsweep attempts thresholds noisetable

help:
	@sed -n '3,25p' Makefile | sed 's/^# \{0,1\}//'

check-mode:
	@if [ -z "$(filter $(MODE),$(MODES))" ] || [ "$(words $(MODE))" != 1 ]; then \
	  echo "error: MODE=$(MODE) does not exist; valid modes: $(MODES)" >&2; exit 2; fi

check-tri:
	@if [ -z "$(filter $(TRI),$(TRIS))" ] || [ "$(words $(TRI))" != 1 ]; then \
	  echo "error: TRI=$(TRI) does not exist; valid values: $(TRIS)" >&2; exit 2; fi

check-corner:
	@if [ -z "$(CORNERS)" ]; then echo "error: no corners read from $(LIMITS)" >&2; exit 2; fi
	@if [ -z "$(filter $(CORNER),$(CORNERS))" ] || [ "$(words $(CORNER))" != 1 ]; then \
	  echo "error: CORNER=$(CORNER) does not exist; valid corners: $(CORNERS)" >&2; exit 2; fi

# each run has its own folder, so that several can run side by side
OUT = build/sim/$@-$(CORNER)-$(MODE)

# $(call user_run,BENCHES,AT,FOLDER[,ROWS]): signoff sim into FOLDER.log, then its figures and the
# rows of this run's mode (meas/sim_rows.py, ROWS its further flags); a row of the other mode is
# not this run's to judge
define user_run
@mkdir -p build/sim
@st=0; signoff sim $(CONFIG) $(1) --corner $(CORNER) $(foreach a,$(2),--at $(a)) --out $(3) \
  > $(3).log 2>&1 || st=$$?; \
  $(PYTHON) meas/sim_rows.py $(3).log $(CONFIG) $(foreach a,$(2),--at $(a)) $(4) --status $$st
endef

# TRI = 1 runs the three-level bench modulator_tri
TRAN_BENCH_0 := modulator
TRAN_BENCH_1 := modulator_tri

# The run targets build the drawn leaves' extraction first (sdm.toml's `extracted =`), since a
# fresh clone has none and every bench with a drawn leaf fails without it.
tran: check-mode check-corner check-tri leaves
	$(call user_run,$(TRAN_BENCH_$(TRI)),lp=$(LP_$(MODE)),$(OUT)-tri$(TRI))

wake: check-mode check-corner leaves
	$(call user_run,wake,lp=$(LP_$(MODE)),$(OUT))

settle: check-corner leaves
	$(call user_run,int1_settle,lp=0,build/sim/$@-$(CORNER))

ota: check-mode check-corner leaves
	$(call user_run,ota1_ac ota2_ac,lp=$(LP_$(MODE)),$(OUT))

pd: check-corner leaves
	$(call user_run,pd,,build/sim/$@-$(CORNER))

# ---- outside CI: the crossings and the DC transfer (benches/crossings.toml)
CROSS := benches/crossings.toml
CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
LEVELS := -0.75,-0.5,-0.25,0,0.25,0.5,0.75

# benches by mode: int1_settle is a fast-mode row; the quantizer benches and switch_ron have no mode
crossings:
	@mkdir -p build/sim
	@for c in $(CROSSINGS); do \
	  signoff sim $(CROSS) quantizer_tb quantizer_tri_tb switch_ron --corner $$c --schematic -j 2 \
	    --out build/sim/crossings-$$c > build/sim/crossings-$$c.log 2>&1; \
	  signoff sim $(CROSS) phase_gen_tb ota1_ac ota2_ac int1_settle wake --corner $$c --at lp=0 \
	    --schematic -j 2 --out build/sim/crossings-$$c-fast > build/sim/crossings-$$c-fast.log 2>&1; \
	  signoff sim $(CROSS) phase_gen_tb ota1_ac ota2_ac wake --corner $$c --at lp=1 \
	    --schematic -j 2 --out build/sim/crossings-$$c-low > build/sim/crossings-$$c-low.log 2>&1; \
	done; grep -hE "^row|rror" build/sim/crossings-*.log

# TRI=1 and VICM (input common mode, V) as the deck's parameters
VICM ?= 0.9
DCSWEEP = build/sim/dcsweep-$(CORNER)-tri$(TRI)-vicm$(VICM)

dcsweep: check-corner check-tri
	@mkdir -p build/sim
	signoff sim $(CROSS) dcsweep --corner $(CORNER) --at lp=0 --at tri=$(TRI) --at vicm=$(VICM) \
	  --at level=$(LEVELS) -j 7 --schematic --out $(DCSWEEP) | tee $(DCSWEEP).log
	@$(PYTHON) meas/dc_table.py $(DCSWEEP).log

test:
	$(PYTHON) -m pytest -q tests

check: test layout leaves
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/" >&2; exit 2; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit $$?; done

# ---- the model: spectrum and SNDR against amplitude (make sndr), SNDR over the 14 tones of F1
# (make sweep). The plots are drawn even when a row misses; signoff's status is make's.
sndr: check-mode check-corner check-tri leaves
	$(call user_run,model,,build/sim/model-$(CORNER),--mode $(MODE) --tri $(TRI))
	$(PYTHON) meas/sndr_plot.py build/sim/model-$(CORNER) $(MODE) --tri $(TRI) --out build/sim/sndr-$(CORNER)

sweep: check-corner leaves
	@st=0; test -f build/sim/model-$(CORNER)/spec/model/$(CORNER)/fast.params || \
	  signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim/model-$(CORNER) || st=$$?; \
	  $(PYTHON) meas/tone_sweep.py build/sim/model-$(CORNER)/spec/model/$(CORNER)/fast.params \
	  build/sim/sweep-$(CORNER) -j 2 && exit $$st

# the fixed tone's peak on the fine grid (-7...-1 dBFS by 0.1 dB), ideal and corner parameters,
# three noise seeds
finegrid: check-corner leaves
	@st=0; test -f build/sim/model-$(CORNER)/spec/model/$(CORNER)/fast.params || \
	  signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim/model-$(CORNER) || st=$$?; \
	  $(PYTHON) meas/amp_grid.py build/sim/finegrid-$(CORNER) ideal=model/ideal.params \
	  $(CORNER)=build/sim/model-$(CORNER)/spec/model/$(CORNER)/fast.params --seeds 1 2 3 -j 2 \
	  && exit $$st

# the SNDR rows' three attempts (doc/attempts/): the model bench at every corner, then each
# attempt's noise at int1 on its parameter files, both modes. The verdict of signoff sim stays in
# the logs, since the SNDR rows miss.
attempts: leaves
	@mkdir -p build/sim
	@for c in $(CORNERS); do signoff sim $(CONFIG) model --corner $$c --out build/sim/model-$$c \
	  > build/sim/model-$$c.log 2>&1 & done; wait
	$(PYTHON) meas/sndr_attempts.py build/sim/attempts \
	  $(foreach c,$(CORNERS),$(c)=build/sim/model-$(c)/spec/model/$(c)) -j 4

# the model in TRI = 1 with the corner's parameters and given thresholds (magnitudes in mV, P,N
# each), beside the bench's own: a worst mismatch sample's, or the architecture's sensitivity
THR ?= 37,37 55,55

thresholds: check-mode check-corner leaves
	@st=0; test -f build/sim/model-$(CORNER)/spec/model/$(CORNER)/$(MODE).params || \
	  signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim/model-$(CORNER) || st=$$?; \
	  $(PYTHON) meas/tri_thresholds.py build/sim/thresholds-$(CORNER)-$(MODE) \
	  build/sim/model-$(CORNER)/spec/model/$(CORNER)/$(MODE).params $(THR) --mode $(MODE) -j 2 \
	  && exit $$st

# noise at int1 by source and the three-level SNDR without OTA1's flicker (design review K1):
# the model bench at tt and ss_hot, both modes, three seeds. The verdict of signoff sim stays in
# the logs, since the SNDR rows miss; a run that left no figures fails the table.
NOISE_CORNERS := tt ss_hot

noisetable: leaves
	@mkdir -p build/sim
	@for c in $(NOISE_CORNERS); do test -f build/sim/model-$$c/spec/model/$$c/command.log || \
	  signoff sim $(CONFIG) model --corner $$c --out build/sim/model-$$c > build/sim/model-$$c.log 2>&1; \
	  done; true
	$(PYTHON) meas/noise_table.py build/sim/noisetable \
	  $(foreach c,$(NOISE_CORNERS),$(c)=build/sim/model-$(c)/spec/model/$(c)) -j 2

# ---- sinc3 decimator: the model's bitstream against a convolution (Verilator), unknown bits
# after PD (Icarus), the stock flow at slow and fast (flow/run.sh, in build/flow)
MODEL_SV ?= model/sdm_model.sv
MODEL_PARAMS ?= model/ideal.params
DECIM ?= build/decim

.PHONY: decim-bench decim-reset flow

# TRI given on the command line: that mode's streams only; otherwise both (the CI bench)
DECIM_STREAMS = $(if $(filter command line,$(origin TRI)),$(TRI),2)

decim: check-tri decim-bench decim-reset

decim-bench:
	@test -f $(MODEL_SV) || { echo "error: no model $(MODEL_SV) (set MODEL_SV)" >&2; exit 2; }
	@mkdir -p $(DECIM)
	@verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-TIMESCALEMOD --top-module decim_tb \
	  -DSTREAMS=$(DECIM_STREAMS) -Mdir $(DECIM)/obj -o decim_tb rtl/decim_sinc3.sv $(MODEL_SV) tb/decim_tb.sv \
	  > $(DECIM)/verilator.log 2>&1 || { tail -20 $(DECIM)/verilator.log >&2; exit 1; }
	$(DECIM)/obj/decim_tb $(if $(MODEL_PARAMS),+params=$(MODEL_PARAMS))

decim-reset:
	@mkdir -p $(DECIM)
	@iverilog -g2012 -Wall -Wno-timescale -o $(DECIM)/decim_reset.vvp rtl/decim_sinc3.sv tb/decim_reset_tb.sv
	vvp -n $(DECIM)/decim_reset.vvp

flow:
	bash flow/run.sh

# ---- drawn first integrator (layout/integ1.tcl writes build/layout/*.mag and integ1.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
INTEG1 := signoff/integ1.toml

layout: build/layout/integ1.mag

build/layout/integ1.mag: layout/integ1.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -f build/layout/integ1.gds || { echo "error: no build/layout/integ1.gds (build/layout.log)" >&2; exit 1; }

# the drawn leaves, extracted flat with parallel fingers merged: sdm.toml's `extracted =`
LEAVES := ota cmfb int1_sw int1_caps refsw

leaves: build/leaves/ota.spice

build/leaves/ota.spice: build/layout/integ1.mag layout/leaves_ext.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/leaves_ext.tcl > build/leaves.log 2>&1 || { tail -20 build/leaves.log; exit 1; }
	@for c in $(LEAVES); do test -s build/leaves/$$c.spice || \
	  { grep -h "Error" build/leaves.log >&2; echo "error: no build/leaves/$$c.spice (build/leaves.log)" >&2; exit 1; }; done

# KLayout's kit deck (one thread) and Magic's full rules, as signoff's drc check runs them
drc: layout
	signoff run $(INTEG1) --only drc --out build/layout/drc

# netgen against cells/, integ1 and each drawn leaf
lvs: layout
	signoff run $(INTEG1) --only lvs --out build/layout/lvs

# capacitance-only extraction, then int1_settle on the extracted integ1
pex: check-corner layout
	signoff sim $(INTEG1) int1_settle --corner $(CORNER) --at lp=0 -j 1 --out build/sim/$@-$(CORNER)

# ---- outside CI: int1_settle on the extracted integ1 against the reference source resistance
# (1 nF at each pin, rref in benches/sources.inc). ss_hot is the worst corner at 5 Ohm. The table
# fails unless every run read back its own rref. The 30 ns row misses at a weak source, so the
# verdict of signoff sim stays in the log and the table's status is make's.
RREFS := 5,10,20,50

refsweep: CORNER = ss_hot
refsweep: check-corner layout
	@mkdir -p build/sim
	signoff sim $(INTEG1) int1_settle --corner $(CORNER) --at lp=0 --at rref=$(RREFS) -j 2 \
	  --out build/sim/refsweep-$(CORNER) 2>&1 | tee build/sim/refsweep-$(CORNER).log
	@$(PYTHON) meas/ref_table.py build/sim/refsweep-$(CORNER).log $(RREFS)
