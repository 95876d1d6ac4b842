SIGNOFF_CONFIG := signoff/ilcm.toml
CORNER ?= tt
CORNERS := tt ss ff
PYTHON ?= python3

.PHONY: all rtl test test-model test-rtl lint loop ring model dj spacing logic flow signoff flicker checks smoke-ftl logic-tables lock clean

all: rtl

# the wrapper goes first, so that the filter inherits its time unit
rtl: build/rtl/ftl_cosim.vvp

build/rtl/ftl_cosim.vvp: bench/cosim/ftl_cosim.sv rtl/ilcm_ftl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

test: test-model test-rtl

test-model:
	$(PYTHON) -m pytest -q

test-rtl:
	tests/rtl/run.sh

lint:
	verilator --lint-only -Wall --top-module ilcm_ctrl rtl/*.sv
	verilator --lint-only -Wall bench/cosim/ftl_cosim.sv rtl/ilcm_ftl.sv

# measured tuning tables for the logic bench, from the ring bench at each corner
logic-tables:
	for corner in $(CORNERS); do \
	  signoff sim $(SIGNOFF_CONFIG) ring --corner $$corner --out build/logic/ring -j 2 && \
	  PYTHONPATH=model $(PYTHON) -m nukilcm.phase_domain table build/logic/ring/spec/ring/$$corner/tuning.json \
	    tests/cases/tuning_$$corner.json --made-by "make logic-tables, tclsh bench/ring.tcl at $$corner" || exit 1; \
	done

# one bench at one corner, through the sign-off command, with a line as each of its
# decks starts and ends. The sign-off command prints the bench's figures once it is done.
# The logic and flow benches have no decks and sit at one corner whatever CORNER says
BENCHES := ring model loop dj spacing logic flow
$(BENCHES): rtl
	@rm -rf build/sim/$@/$(CORNER)
	@signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER) --out build/sim/$@/$(CORNER) & sim=$$!; \
	  tail -q -F -s 0.2 --pid=$$sim build/sim/$@/$(CORNER)/spec/$@/$(CORNER)/decks.log 2>/dev/null; \
	  wait $$sim

signoff: all
	signoff run $(SIGNOFF_CONFIG)

# flicker fit of single devices at the three corners
flicker:
	for corner in $(CORNERS); do \
	  tclsh bench/flicker.tcl $$corner build/flicker/$$corner && \
	  PYTHONPATH=model $(PYTHON) -m nukilcm.flicker build/flicker/$$corner || exit 1; \
	done

# block benches outside sign-off, one corner at a time
checks:
	tclsh bench/divider_check.tcl $(CORNER)
	tclsh bench/spd_check.tcl $(CORNER)
	tclsh bench/bias_check.tcl $(CORNER)
	tclsh bench/inject_check.tcl $(CORNER)

# a missing .vvp hangs ngspice, hence the time limit
smoke-ftl: build/rtl/ftl_cosim.vvp
	mkdir -p build/cosim
	echo 'set num_threads=1' > build/cosim/.spiceinit
	SPICE_USERINIT_DIR=build/cosim timeout 120 ngspice -b bench/cosim/ftl_smoke.sp > build/cosim/ftl_smoke.log 2>&1
	grep -q '^code_after = 33$$' build/cosim/ftl_smoke.log
	grep -q '^steps_up = 1$$' build/cosim/ftl_smoke.log

# copy of the locked limits, never run in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# slip sweep of the injection's hold range with ideal vsn and vsp, outside CI
.PHONY: hold
hold:
	tclsh bench/inject_check.tcl $(CORNER) hold

# the ring's range rows with the passives at either end of their spread at every process
# corner, over the whole supply and temperature range, outside CI
CROSSING_CORES ?= 8
.PHONY: range-crossings
range-crossings:
	signoff run bench/crossings.toml -j $$(( $(CROSSING_CORES) / 2 ))

# ring bench and every block's shortest bench at the crossings of the corners (the
# injector's in curve mode), and the ring at the temperature ends of each process
# corner, outside CI
RING_CROSSINGS := ss,temp=-40 ff,temp=125,vdd=0.665 tt,rscale=0.9,cscale=1.1 tt,rscale=1.1,cscale=0.9 tt,temp=-40 tt,temp=125
BLOCK_CROSSINGS := ss,-temp,-40 ff,-temp,125,-vdd,0.665 ff,-rscale,1.1,-cscale,1.1 ss,-rscale,0.9,-cscale,0.9 tt,-rscale,0.9,-cscale,1.1 tt,-rscale,1.1,-cscale,0.9
CROSSING_RESULTS := ring bias divider spd inject
.PHONY: crossings
crossings: range-crossings
	mkdir -p build/crossings
	rm -f $(CROSSING_RESULTS:%=build/crossings/%.txt)
	for run in $(RING_CROSSINGS); do \
	  name=$$(echo $$run | tr ',=' '__'); \
	  at=$$(echo $${run#*,} | sed 's/^/--at /; s/,/ --at /g'); \
	  signoff sim $(SIGNOFF_CONFIG) ring --corner $${run%%,*} $$at --out build/crossings/$$name -j 2 > build/crossings/$$name.log 2>&1; \
	  grep '^ring .*fmin_ghz=' build/crossings/$$name.log >> build/crossings/ring.txt || { tail build/crossings/$$name.log; exit 1; }; \
	done
	for run in $(BLOCK_CROSSINGS); do \
	  tclsh bench/bias_check.tcl $$(echo $$run | tr ',' ' ') >> build/crossings/bias.txt || exit 1; \
	done
	for run in $(BLOCK_CROSSINGS); do \
	  tclsh bench/divider_check.tcl $$(echo $$run | tr ',' ' ') >> build/crossings/divider.txt || exit 1; \
	done
	for run in $(BLOCK_CROSSINGS); do \
	  tclsh bench/spd_check.tcl $$(echo $$run | tr ',' ' ') >> build/crossings/spd.txt || exit 1; \
	done
	for run in $(BLOCK_CROSSINGS); do \
	  tclsh bench/inject_check.tcl $$(echo $$run | tr ',' ' ') curve >> build/crossings/inject.txt || exit 1; \
	done
	cat $(CROSSING_RESULTS:%=build/crossings/%.txt)

# every transistor and model bench at every corner with the stated wire loads and with
# them doubled, and the datasheet's margin table from that run, outside CI
WIRE_BENCHES := ring dj spacing model loop
WIRE_CORES ?= 8
.PHONY: wire2
wire2: rtl
	signoff sim $(SIGNOFF_CONFIG) $(WIRE_BENCHES) --corner tt,ss,ff --at wire=1,2 -j $(WIRE_CORES) --out build/wire2
	PYTHONPATH=model $(PYTHON) -m nukilcm.margins build/wire2/spec/values.csv signoff/ilcm.limits.toml doc/margins.md \
	  "make wire2"

# device footprint and capacitance of each block, for the datasheet
.PHONY: area
area:
	PYTHONPATH=model $(PYTHON) -m nukilcm.area cells ilcm

# power of each block from supply meters in a copy of a loop run's resting deck, for the
# datasheet, one ngspice run outside CI
POWER_RUN ?= build/signoff/ilcm/spec/loop/tt
.PHONY: power
power:
	tclsh bench/power_check.tcl $(POWER_RUN)

# tuning, lock, phase noise and layout plots into doc/plots, from fresh runs of the ring,
# model, loop and flow benches, or with PLOTS_RUN=DIR (and PLOTS_NAME=...) from a run
# that exists, simulating nothing
PLOTS_CORES ?= 8
.PHONY: plots
plots: $(if $(PLOTS_RUN),,rtl)
	$(if $(PLOTS_RUN),,signoff sim $(SIGNOFF_CONFIG) ring model loop flow --corner tt,ss,ff -j $(PLOTS_CORES) --out build/plots)
	PYTHONPATH=model $(PYTHON) -m nukilcm.plots $(or $(PLOTS_RUN),build/plots) doc/plots \
	  "$(or $(PLOTS_NAME),$(if $(PLOTS_RUN),the run in $(PLOTS_RUN),make plots))"
