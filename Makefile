SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ROWS     := dc_mismatch spo ripple qsweep power pump stability core_startup lf_measure core_step dump_hold vctrl_cap power_down discharge wake model
REVIEW   := core_pulse core_drive core_startup pfd_reset lf_measure
CORNERS  := tt,ss_cold,ss_hot,ff_cold,ff_hot
LONG_JOBS ?= 2
CROSSINGS := ff_low_hot,ss_high_cold,ss_cold_bcs,ff_hot_wcs,sf_typical,fs_typical,sf_low_cold,fs_low_cold
SHORTEST  := dc_mismatch pfd_reset lf_measure stability core_startup core_step dump_hold power_down wake
# Slowest switches against a bcs reset pulse, and the slowest dump buffer
WEAKEST   := ss_cold_bcs,fs_low_cold
# Each drawn leaf cell's own bench
CELL_BENCHES := pfd:pfd_edges pump_bias:bias_dc loop_filter:filter_ac

# The kit's PCell library writes its preprocessed modules into TMPDIR under
# fixed names and removes them, so KLayout runs side by side (signoff builds
# its faults' layouts at once) can remove each other's files. Each checkout
# keeps its own folder.
KLAYOUT_TMP := $(CURDIR)/build/tmp
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(KLAYOUT_TMP) klayout -zz

IVERILOG := iverilog -g2012
VVP      := vvp -n
# Parameter files of the model's long runs, one per corner
MODEL_PARAMS ?= tests/cases/model_params_tt.txt

.PHONY: all typical review test unit signoff layout picture plots mc300 qsweep_fine crossings model_test model_linearity model_loop tools clean

all: typical

# TOOLS
tools:
	@for tool in $(SIGNOFF) ngspice tclsh klayout iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

# LAYOUT
# Each script runs in a few seconds, so every cell is always drawn.
LAYOUTS := $(wildcard layout/*.py)

layout:
	@mkdir -p $(KLAYOUT_TMP)
	@for script in $(LAYOUTS); do $(KLAYOUT) -r $$script || exit 1; done

picture:
	@mkdir -p $(KLAYOUT_TMP)
	@for script in $(LAYOUTS); do \
	  $(KLAYOUT) -r $$script -rd png=doc/$$(basename $$script .py).png || exit 1; \
	done

# DATASHEET PLOTS
# MODEL = yes adds the model bench's charge, which the run must then hold.
RUN   ?= build/signoff/hibpump
MC    ?= build/mc300
MODEL ?= no

plots:
	@command -v gnuplot >/dev/null || { echo "missing tool: gnuplot"; exit 1; }
	tclsh doc/plots.tcl -run $(RUN) -mc $(MC) -model $(MODEL) -out doc -work build/plots

# WHOLE CIRCUIT AT TT
typical: tools layout
	$(SIGNOFF) sim signoff/hibpump.toml $(ROWS) --corner tt -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

# core_op reads device operating points, which only the schematic names.
review: tools layout
	$(SIGNOFF) sim signoff/hibpump.toml $(REVIEW) --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/review
	$(SIGNOFF) sim signoff/hibpump.toml core_op --schematic --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/review_op
	$(SIGNOFF) sim signoff/hibpump.toml core_op --schematic --corner tt --at vdd=1.08 --samples 8 -j $(JOBS) --out build/review_low

# TESTS AND SIGN-OFF
test: unit signoff

unit: tools model_test
	tclsh tests/run.tcl

# MODEL
model_test: tools
	@mkdir -p build/model
	$(IVERILOG) -o build/model/hibpump_tb model/hibpump.sv model/hibpump_tb.sv
	$(VVP) build/model/hibpump_tb +params=tests/cases/model_params_tt.txt +step_params=tests/cases/model_params_flat.txt +drain_params=tests/cases/model_params_drain.txt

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

qsweep_fine: tools layout
	$(SIGNOFF) sim long/qsweep_fine.toml qsweep_fine --corner tt,ss_cold --samples 0 -j $(LONG_JOBS) --out build/qsweep_fine
	@cat build/qsweep_fine/spec/table.md

# A bench that is missing or fails is reported and the rest still run.
crossings: tools layout
	@rm -rf build/crossings; status=0; failed=""; \
	for bench in $(SHORTEST); do \
	  $(SIGNOFF) sim long/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(LONG_JOBS) --out build/crossings/$$bench \
	    || { status=1; failed="$$failed $$bench"; }; \
	done; \
	$(SIGNOFF) sim long/crossings.toml spo --corner $(WEAKEST) --samples 0 -j $(LONG_JOBS) --out build/crossings/spo \
	  || { status=1; failed="$$failed spo"; }; \
	for pair in $(CELL_BENCHES); do \
	  cell=$${pair%%:*}; bench=$${pair#*:}; \
	  $(SIGNOFF) sim long/$${cell}_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(LONG_JOBS) --out build/crossings/$$bench \
	    || { status=1; failed="$$failed $$bench"; }; \
	done; \
	for table in build/crossings/*/spec/table.md; do echo "$$table"; cat "$$table"; done; \
	test $$status -eq 0 || echo "crossings failed:$$failed"; \
	exit $$status

# Charge per cycle at 1 ps steps over -2 to +2 ns, vctrl held at 0.55 V
model_linearity: tools
	@rm -rf build/model_linearity; mkdir -p build/model_linearity
	tclsh model/linearity.tcl grid build/model_linearity/skews.txt
	$(IVERILOG) -o build/model_linearity/charge_tb model/hibpump.sv model/charge_tb.sv
	@for params in $(MODEL_PARAMS); do \
	  name=$$(basename $$params .txt); \
	  $(VVP) build/model_linearity/charge_tb +params=$$params +mode=held +vctrl=0.55 \
	    +skews=build/model_linearity/skews.txt +out=build/model_linearity/$$name.dat >/dev/null || exit 1; \
	  tclsh model/linearity.tcl report $$name build/model_linearity/$$name.dat >>build/model_linearity/report.txt || exit 1; \
	done
	@cat build/model_linearity/report.txt

# Acquisition from 0 V at 48 MHz, then a reference step to 50 MHz
model_loop: tools
	@rm -rf build/model_loop; mkdir -p build/model_loop
	$(IVERILOG) -o build/model_loop/loop_tb model/hibpump.sv model/loop_tb.sv
	@for params in $(MODEL_PARAMS); do \
	  name=$$(basename $$params .txt); \
	  echo "$$name" >>build/model_loop/report.txt; \
	  $(VVP) build/model_loop/loop_tb +params=$$params +out=build/model_loop/$$name.dat \
	    >build/model_loop/$$name.log || { cat build/model_loop/$$name.log; exit 1; }; \
	  grep ' = ' build/model_loop/$$name.log >>build/model_loop/report.txt; \
	done
	@cat build/model_loop/report.txt

clean:
	rm -rf build
