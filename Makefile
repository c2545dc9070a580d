SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ROWS     := dc_mismatch spo ripple qsweep power pump stability
REVIEW   := core_op core_pulse core_drive core_startup pfd_reset lf_measure
CORNERS  := tt,ss_cold,ss_hot,ff_cold,ff_hot
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all typical review test unit signoff layout picture mc300 tools clean

all: typical

# TOOLS
tools:
	@for tool in $(SIGNOFF) ngspice tclsh klayout; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

# LAYOUT
# The script runs in a couple of seconds, so it always runs.
layout:
	$(KLAYOUT) -r layout/pump_core.py

picture:
	$(KLAYOUT) -r layout/pump_core.py -rd png=doc/pump_core.png

# WHOLE CIRCUIT AT TT
typical: tools layout
	$(SIGNOFF) sim signoff/hibpump.toml $(ROWS) --corner tt -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

review: tools layout
	$(SIGNOFF) sim signoff/hibpump.toml $(REVIEW) --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/review
	$(SIGNOFF) sim signoff/hibpump.toml core_op --corner tt --at vdd=1.08 --samples 8 -j $(JOBS) --out build/review_low

# TESTS AND SIGN-OFF
test: unit signoff

unit: tools
	tclsh tests/run.tcl

signoff: tools layout
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo "signoff/pending:"; grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'; \
	exit $$status

# LONG RUNS OUTSIDE CI
mc300: tools layout
	$(SIGNOFF) sim signoff/hibpump.toml dc_mismatch --corner tt --samples 300 --at vdd=1.08 -j $(JOBS) --out build/mc300
	@cat build/mc300/spec/table.md

clean:
	rm -rf build
