# GUETRA: build, demo and tests.
#   make           converts a short burst at typical and prints the codes
#   make test      unit tests of the measurement code, then signoff run on every configuration
#   make rtl       compiles the capture logic and its bench wrapper (with CLK) for ngspice's d_cosim
#   make layout    draws the weight-8 stage in Magic (layout/) and writes build/layout/guetra_stage8.gds
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
# CI on 8 cores and 23 GB: seven benches at a time, each whole-converter bench running one ngspice
# process (about 2.7 GB for the 3,609-device core at trtol 1): at most seven whole-converter
# processes (about 19 GB) at once. Eight, with the line samples beside them, ran the machine out of
# memory (the kernel killed ngspice; docs/design-notes.md, whole converter, second cut). The block-level
# configurations run beside it with one bench at a time (the eighth core, under 1 GB).
SIGNOFF_JOBS ?= 7
GUETRA_JOBS ?= 1
export GUETRA_JOBS
CONFIGS := $(wildcard signoff/guetra*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP := build/rtl/guetra_capture.vvp

.PHONY: all demo rtl layout test unit logic-reset signoff pending crossings powerup clean

all: demo

rtl: $(VVP)

$(VVP): rtl/guetra_capture.sv benches/lib/capture_cosim_top.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s guetra_capture_cosim_top -o $@ benches/lib/capture_cosim_top.sv rtl/guetra_capture.sv

demo: rtl
	$(SIGNOFF) sim signoff/guetra.toml burst --corner tt
	@grep -h '^#\|^failures\|^code_error_lsb\|^devices\|^sim_s' build/signoff/guetra.sim.burst/spec/burst/tt/command.log || true

unit:
	$(PYTHON) -m pytest -q tests

# The weight-8 stage drawn by layout/guetra_stage8.tcl (Magic, batch), from the stage's SPICE files
MAGIC ?= magic
LAYOUT_SRC := layout/guetra_stage8.tcl layout/guetra_lib.tcl layout/guetra_unit.tcl \
	spice/guetra_stage8.spice spice/guetra_resgen.spice spice/guetra_trig.spice
# The drawn stage's schematic for LVS (signoff/guetra_stage8.toml): its SPICE files with the estimated
# wire loads (capacitor lines, which no drawing has as devices: the extraction gives the drawn wiring)
# left out; every device line is copied unchanged.
STAGE8_SCH := guetra_stage8 guetra_line8 guetra_chain8 guetra_chain4 guetra_chain2 guetra_chain1 \
	guetra_unit guetra_resgen guetra_trig
STAGE8_LVS := $(patsubst %,build/layout/schematic/%.spice,$(STAGE8_SCH))
layout: build/layout/guetra_stage8.gds $(STAGE8_LVS)

build/layout/schematic/%.spice: spice/%.spice
	@mkdir -p $(dir $@)
	sed '/^[Cc]/d' $< > $@

build/layout/guetra_stage8.gds: $(LAYOUT_SRC)
	@mkdir -p build/layout
	echo "quit -noprompt" | $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/guetra_stage8.tcl > build/layout/magic.log 2>&1
	@grep -q "^guetra_stage8:" build/layout/magic.log && test -s $@ || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

# Icarus reset test of the capture logic: no unknown output after reset (prints its figures)
logic-reset:
	@mkdir -p build/tests
	iverilog -g2012 -o build/tests/capture_reset_tb.vvp tests/capture_reset_tb.sv rtl/guetra_capture.sv
	vvp -n build/tests/capture_reset_tb.vvp | tee build/tests/capture_reset.log
	@grep -q '^failures = 0$$' build/tests/capture_reset.log && grep -q '^unknown_outputs = 0$$' build/tests/capture_reset.log

# Every configuration, whole, side by side: signoff/guetra.toml with SIGNOFF_JOBS benches at a time and
# each other configuration (block-level, small) with one, so CI's wall time is the longest one's, not
# their sum. Only SIGNOFF PASS is signed off, SIGNOFF OPEN means all that failed is listed in
# signoff/pending. Anything else fails.
signoff: rtl layout
	@mkdir -p build; status=0; \
	for cfg in $(CONFIGS); do \
	  name=$$(basename $$cfg .toml); jobs=1; [ "$$name" = guetra ] && jobs=$(SIGNOFF_JOBS); \
	  echo "== signoff run -j $$jobs $$cfg (log build/signoff-$$name.log)"; \
	  ( $(SIGNOFF) run -j $$jobs $$cfg > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc ) & \
	done; wait; \
	for cfg in $(CONFIGS); do \
	  name=$$(basename $$cfg .toml); \
	  echo "== signoff run $$cfg"; cat build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	  [ "$$(cat build/signoff-$$name.rc)" = 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Crossings, outside CI: each block's shortest bench at the crossings of the specification's ranges
# (benches/crossings/guetra_crossings.toml: slow and cold at 1.62 V, fast and hot at 1.62 V, and the
# passives against the transistors), XJOBS runs at a time, one ngspice thread each. The log keeps every
# figure, failures too; they are recorded with this command in docs/long-runs.md.
XCONFIG := benches/crossings/guetra_crossings.toml
XBENCHES := unit lsb_ratio dead_zone bias handshake
XCORNERS := x_ss_cold,x_ff_hot_lowv,x_ss_rc_low,x_ff_rc_high
XJOBS ?= 4
crossings: rtl
	@mkdir -p build/crossings
	$(SIGNOFF) sim $(XCONFIG) $(XBENCHES) --corner $(XCORNERS) -j $(XJOBS) --out build/crossings/run 2>&1 | \
	  tee build/crossings/crossings.log

# Power-up (V6), outside CI: the whole core and the capture logic from VDD = 0, at tt and ss_cold
powerup: rtl
	@mkdir -p build/powerup
	$(SIGNOFF) sim benches/extra/guetra_powerup.toml powerup --corner tt,ss_cold -j 2 --out build/powerup/run 2>&1 | \
	  tee build/powerup/powerup.log

pending:
	@echo "== signoff/pending (open items, each with its reason)"
	@cat signoff/pending

test: unit logic-reset signoff

clean:
	rm -rf build
