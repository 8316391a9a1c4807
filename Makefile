# GUETRA: build, demo and tests.
#   make           converts a short burst at typical and prints the codes
#   make test      unit tests of the measurement code, then signoff run on every configuration
#   make rtl       compiles the capture logic and its bench wrapper (with CLK) for ngspice's d_cosim
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
# whole-converter runs take 3.8 GB of ngspice each (the power bench runs two): four at a time fit 24 GB
SIGNOFF_JOBS ?= 4
CONFIGS := $(wildcard signoff/guetra*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP := build/rtl/guetra_capture.vvp

.PHONY: all demo rtl test unit logic-reset signoff pending codes clean

all: demo

rtl: $(VVP)

$(VVP): rtl/guetra_capture.sv benches/lib/capture_cosim_top.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s guetra_capture_cosim_top -o $@ benches/lib/capture_cosim_top.sv rtl/guetra_capture.sv

demo: rtl
	$(SIGNOFF) sim signoff/guetra.toml burst --corner tt
	@grep -h '^#' build/signoff/guetra.sim.burst/spec/burst/tt/command.log || true

unit:
	$(PYTHON) -m pytest -q tests

# Icarus reset test of the capture logic: no unknown output after reset (prints its figures)
logic-reset:
	@mkdir -p build/tests
	iverilog -g2012 -o build/tests/capture_reset_tb.vvp tests/capture_reset_tb.sv rtl/guetra_capture.sv
	vvp -n build/tests/capture_reset_tb.vvp | tee build/tests/capture_reset.log
	@grep -q '^failures = 0$$' build/tests/capture_reset.log && grep -q '^unknown_outputs = 0$$' build/tests/capture_reset.log

# The code-error benches, too long for CI: 8 fine and 4 coarse conversions at each corner.
# Their figures are recorded in docs/long-runs.md by hand from the lines this prints.
CORNERS := tt ss_cold ff_hot
codes: rtl
	@for b in code_fine code_coarse; do for c in $(CORNERS); do \
	  GUETRA_JOBS=4 $(SIGNOFF) sim signoff/long/guetra_codes.toml $$b --corner $$c; done; done

# Every configuration, whole; only SIGNOFF PASS is signed off, SIGNOFF OPEN means all that
# failed is listed in signoff/pending.  Anything else fails.
signoff: rtl
	@mkdir -p build; set -o pipefail; status=0; \
	for cfg in $(CONFIGS); do \
	  name=$$(basename $$cfg .toml); \
	  echo "== signoff run $$cfg"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$cfg 2>&1 | tee build/signoff-$$name.log; rc=$$?; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	  [ $$rc -eq 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending (open items, each with its reason)"
	@cat signoff/pending

test: unit logic-reset signoff

clean:
	rm -rf build
