# GUETRA: build, demo and tests.
#   make           converts a short burst at typical and prints the codes
#   make test      unit tests of the measurement code, then signoff run on every configuration
#   make rtl       compiles the capture logic and its bench wrapper (with CLK) for ngspice's d_cosim
#   make layout    draws the weight-8 stage in Magic (layout/) and writes build/layout/guetra_stage8.gds
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
# Processes at once, from the machine's cores and memory (benches/guetra_jobs.py holds the rule and
# its tests; a whole-converter ngspice process peaks at about 3.0 GiB): procs = floor((MemTotal - 3 GiB)
# / 3.1 GiB); SIGNOFF_JOBS = min(procs + 1, cores - 1) benches at a time in signoff/guetra.toml, each
# running one ngspice process at a time (a block deck, or a whole-converter bench's first process, which
# waits for a slot), so any mix of benches fits and one block deck runs beside six whole-converter ones; the block-level configurations run beside it, BLOCK_JOBS benches at a time each (at
# nice BLOCK_NICE). The burst runs up to
# GUETRA_BURST_JOBS = min(3, procs, cores - 1) processes, each beyond its first only when
# /proc/meminfo shows room for two more whole-converter processes, a slot is free and no more ngspice
# processes than cores run at the bench's CPU priority or above (the niced stage-8 decks don't
# count). The code benches and the carry sweeps calibrate in one process, then convert in up to
# GUETRA_JOBS = GUETRA_BURST_JOBS processes given that LSB, started as the burst's are. However the
# benches' starts fall, no more than procs whole-converter processes run at once: each holds one of
# procs machine-wide slots (lock files under GUETRA_SLOT_DIR, /tmp) while its ngspice runs.
# On 8 cores and 23.4 GiB: 7, 3 and 3 (BLOCK_JOBS 3). Eight whole-converter processes of 2.6 GB beside line samples ran
# the machine out of memory once (docs/design-notes.md, whole converter, second cut, note 4).
PLAN := $(shell $(PYTHON) benches/guetra_jobs.py plan)
ifeq ($(PLAN),)
$(error benches/guetra_jobs.py could not plan the processes from nproc and /proc/meminfo)
endif
SIGNOFF_JOBS ?= $(patsubst signoff_jobs=%,%,$(filter signoff_jobs=%,$(PLAN)))
GUETRA_BURST_JOBS ?= $(patsubst burst_jobs=%,%,$(filter burst_jobs=%,$(PLAN)))
GUETRA_JOBS ?= $(patsubst guetra_jobs=%,%,$(filter guetra_jobs=%,$(PLAN)))
BLOCK_JOBS ?= $(patsubst block_jobs=%,%,$(filter block_jobs=%,$(PLAN)))
BLOCK_NICE ?= 10
export GUETRA_JOBS GUETRA_BURST_JOBS
# Transparent huge pages for every process that make starts (ngspice above all): glibc's malloc asks
# the kernel for them (madvise) on its heap. A whole-converter ngspice process holds about 3 GB, most of
# it the kit's model bins copied into every MOSFET instance, and each Newton iteration reads one bin of
# each of about 4,000 instances spread over it; with 2 MB pages the same completion deck at tt ran in
# 772 s of analysis instead of 856 s and line_match's sample 1 in 59 s instead of 74 s, with the same
# iterations, the same figures to every printed digit and the same peak memory (dev runs of CI's decks
# of 8fa79fd, docs/design-notes.md, "CI time on a slower machine"). Where the kernel gives no huge pages the setting
# does nothing, and no figure depends on it.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1
CONFIGS := $(wildcard signoff/guetra*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP := build/rtl/guetra_capture.vvp

.PHONY: all demo rtl layout test unit logic-reset signoff pending crossings powerup carries carries-short plan clean

all: demo

rtl: $(VVP)

$(VVP): rtl/guetra_capture.sv benches/lib/capture_cosim_top.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s guetra_capture_cosim_top -o $@ benches/lib/capture_cosim_top.sv rtl/guetra_capture.sv

# The burst at typical through the capture logic: two calibrations, then three sequences (up to
# GUETRA_BURST_JOBS ngspice processes at once); each sequence's codes are printed as it ends.
demo: rtl
	@echo "make: the burst at typical, 9 conversions of the whole converter with its capture logic:"
	@echo "      about 20 minutes with 3 free cores and 9 GB, about 50 minutes one process at a time"
	@echo "      (GUETRA_BURST_JOBS=$(GUETRA_BURST_JOBS) here); each sequence's codes come as it ends"
	@rm -rf build/demo; mkdir -p build/demo; \
	( $(SIGNOFF) sim signoff/guetra.toml burst --corner tt --out build/demo/run > build/demo/signoff.log 2>&1; \
	  echo $$? > build/demo/rc ) & pid=$$!; \
	tail -F -n +1 --pid=$$pid build/demo/run/spec/burst/tt/command.log 2>/dev/null | grep --line-buffered '^#'; \
	wait $$pid; \
	grep -h '^conversions\|^failures\|^code_error_lsb\|^devices\|^sim_s\|^wall_s\|^peak_mb' \
	  build/demo/run/spec/burst/tt/command.log; \
	tail -n 3 build/demo/signoff.log; exit $$(cat build/demo/rc)

plan:
	@echo "cores $$(nproc), $$(awk '/^MemTotal:/ {printf "%.1f GiB", $$2 / 1048576}' /proc/meminfo): $(PLAN)"
	@echo "SIGNOFF_JOBS=$(SIGNOFF_JOBS) GUETRA_BURST_JOBS=$(GUETRA_BURST_JOBS) GUETRA_JOBS=$(GUETRA_JOBS)"

unit:
	$(PYTHON) -m pytest -q tests

# The weight-8 stage drawn by layout/guetra_stage8.tcl (Magic, batch) with its cells' scripts; they read
# no SPICE file (sizes are typed in; LVS holds the drawing to spice/)
MAGIC ?= magic
LAYOUT_SRC := layout/guetra_stage8.tcl layout/guetra_lib.tcl layout/guetra_unit.tcl \
	layout/guetra_resgen.tcl layout/guetra_trig.tcl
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
# each other configuration (block-level, small) with BLOCK_JOBS, so CI's wall time is the longest one's,
# not their sum. signoff/guetra_stage8.toml's three corners of dead_zone on the extracted stage are
# plain decks of about 0.4 GB each (an estimate from their 520-odd device instances at about 0.74 MB each,
# not measured): one at a time they took 119 minutes one after another in CI on
# 8fa79fd (22.8, 48.4 and 48.0), past every other bench's end, so they run side by side, at a lower CPU
# priority (nice BLOCK_NICE): the whole-converter processes, no more than the memory's slots (6 here),
# set CI's length, and keep a core each while the block decks take the cores left over. Only SIGNOFF
# PASS is signed off, SIGNOFF OPEN means all that failed is listed in signoff/pending. Anything else fails.
signoff: rtl layout
	@echo "== cores $$(nproc), $$(awk '/^MemTotal:/ {printf "%.1f GiB", $$2 / 1048576}' /proc/meminfo): SIGNOFF_JOBS=$(SIGNOFF_JOBS) GUETRA_BURST_JOBS=$(GUETRA_BURST_JOBS) GUETRA_JOBS=$(GUETRA_JOBS)"
	@mkdir -p build; status=0; \
	for cfg in $(CONFIGS); do \
	  name=$$(basename $$cfg .toml); jobs=$(BLOCK_JOBS); prio=$(BLOCK_NICE); \
	  [ "$$name" = guetra ] && { jobs=$(SIGNOFF_JOBS); prio=0; }; \
	  echo "== signoff run -j $$jobs $$cfg (nice $$prio; log build/signoff-$$name.log)"; \
	  ( nice -n $$prio $(SIGNOFF) run -j $$jobs $$cfg > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc ) & \
	done; wait; \
	for cfg in $(CONFIGS); do \
	  name=$$(basename $$cfg .toml); \
	  echo "== signoff run $$cfg"; cat build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	  [ "$$(cat build/signoff-$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; \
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

# Carry sweeps (W6), outside CI: the whole converter across 64 LSB in both ranges and across 32 and 96
# LSB in fine, in steps of 0.2 LSB, at tt and ss_cold (benches/extra/guetra_carries.toml, benches/
# carries.py on benches/code.py's machinery), SIGNOFF_JOBS benches at a time, each one calibration and
# then up to GUETRA_JOBS processes (each further one when the machine has room). Each
# code, the widest and narrowest code and the failures are recorded in docs/long-runs.md.
# `make carries-short`: fine across 64, 63.0 to 65.0 LSB at tt, to show the machinery works.
CARRIES ?= carries_fine64 carries_coarse64 carries_fine32 carries_fine96
CARRIES_CORNERS ?= tt,ss_cold
carries:
	@mkdir -p build/carries
	$(SIGNOFF) sim benches/extra/guetra_carries.toml $(CARRIES) --corner $(CARRIES_CORNERS) -j $(SIGNOFF_JOBS) \
	  --out build/carries/run 2>&1 | tee build/carries/carries.log
	@for f in build/carries/run/spec/*/*/command.log; do echo "== $$f"; cat $$f; done | tee -a build/carries/carries.log

carries-short:
	$(MAKE) --no-print-directory carries CARRIES=carries_fine64_short CARRIES_CORNERS=tt

pending:
	@echo "== signoff/pending (open items, each with its reason)"
	@cat signoff/pending

test: unit logic-reset signoff

clean:
	rm -rf build
