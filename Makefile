PYTHON ?= python3
CONFIG := signoff/kusnap.toml
JOBS ?= $(shell nproc)

.PHONY: deps layout layout-plots model model-params run test signoff dac crossings spread drift-spread datasheet cal-reset cal-lint cal-sanity cal-flow

deps:
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v verilator >/dev/null || { apt-get update -qq && apt-get install -y -qq verilator; }
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@command -v signoff >/dev/null || { echo "signoff is not installed: the project's sign-off command is needed" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

layout: deps
	$(PYTHON) layout/core.py

# the pictures in doc/plots are committed
layout-plots: deps
	$(PYTHON) layout/core.py --plots doc/plots

# the behavioural model's 64-code sweep and its en cases, which the model testbenches run
MODEL_SOURCES := model/kusnap_model.sv model/tb_sweep.sv
ENABLE_SOURCES := model/kusnap_model.sv model/tb_enable.sv

model: build/model/kusnap_sweep build/model/kusnap_enable build/cal_bench/kusnap_cal_bench

build/model/kusnap_sweep: $(MODEL_SOURCES) | deps
	mkdir -p build/model
	verilator --binary -Wall -Wno-ZERODLY -Wno-DECLFILENAME --top-module tb_sweep $(MODEL_SOURCES) \
		--Mdir build/model -o kusnap_sweep

build/model/kusnap_enable: $(ENABLE_SOURCES) | deps
	mkdir -p build/model/enable
	verilator --binary -Wall -Wno-ZERODLY -Wno-DECLFILENAME --top-module tb_enable $(ENABLE_SOURCES) \
		--Mdir build/model/enable -o ../kusnap_enable

# the committed parameter files in model/params, one per corner, from the model_params bench
model-params: layout model
	$(PYTHON) model/write_params.py -j $(JOBS)

# the recalibration engine and its latch bank around the model, for the cal_bench testbench
CAL_BENCH_SOURCES := model/kusnap_model.sv rtl/kusnap_cal.sv rtl/kusnap_trim_latch.sv rtl/tb_cal_bench.sv

build/cal_bench/kusnap_cal_bench: $(CAL_BENCH_SOURCES) | deps
	mkdir -p build/cal_bench
	verilator --binary -Wno-lint -Wno-style -Wno-ZERODLY -Wno-WAITCONST --top-module tb_cal_bench \
		$(CAL_BENCH_SOURCES) --Mdir build/cal_bench -o kusnap_cal_bench

run: layout
	signoff sim $(CONFIG) clock power --corner tt -j $(JOBS) --out build/signoff/run

test: deps model
	$(PYTHON) -m pytest -q

signoff: layout model
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config -j $(JOBS) || exit 1 ;; esac; done

dac:
	$(PYTHON) ip/kusnap_dac.py

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSING_CORNERS := slow,ff_hot_low,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
CROSSING_BENCHES := ref_start dac_steps ramp_current trips bracket

# a missed row leaves signoff sim with exit 1; the misses are recorded in the table and the log
crossings: layout
	signoff sim crossings/kusnap_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		-j $(JOBS) --out build/crossings > crossings/last_run.txt; echo "signoff sim exit $$?" >> crossings/last_run.txt
	cat crossings/last_run.txt
	$(PYTHON) crossings/table.py build/crossings/spec/values.csv doc/crossings_table.rst

# the whole timer under mismatch at the trim insertion, 24 samples at slow and fast, once, outside CI
spread: layout
	echo "# written by make spread: signoff sim spread/kusnap_spread.toml bracket, slow and fast, 24 samples, extracted core" > spread/last_run.txt
	signoff sim spread/kusnap_spread.toml bracket --corner slow,fast --samples 24 --at temp=27 --at vdd=0.6 \
		-j $(JOBS) --out build/spread >> spread/last_run.txt; echo "signoff sim exit $$?" >> spread/last_run.txt
	cat spread/last_run.txt

# the drift bench under mismatch, 10 samples at slow and fast, once, outside CI; a missed row leaves
# signoff sim with exit 1, which the record keeps
drift-spread: layout
	echo "# written by make drift-spread: signoff sim spread/kusnap_drift_spread.toml drift, slow and fast, 10 samples, extracted core" > spread/drift_last_run.txt
	signoff sim spread/kusnap_drift_spread.toml drift --corner slow,fast --samples 10 \
		-j $(JOBS) --out build/drift_spread >> spread/drift_last_run.txt; echo "signoff sim exit $$?" >> spread/drift_last_run.txt
	cat spread/drift_last_run.txt

# the datasheet from a whole sign-off run of this tree (RUN=build/signoff/kusnap after make signoff)
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet RUN=build/signoff/kusnap: name the run folder" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py $(RUN)
	$(PYTHON) doc/plots/datasheet.py $(RUN)/spec/values.csv

# recalibration engine: reset test and sanity bench in Icarus, lint in Verilator
CAL_RTL := rtl/kusnap_cal.sv rtl/kusnap_trim_latch.sv

cal-reset:
	rtl/cal_reset.sh build/rtl

cal-lint:
	verilator --lint-only -Wall rtl/kusnap_cal.sv
	verilator --lint-only -Wall rtl/kusnap_trim_latch.sv

cal-sanity:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_cal_sanity $(CAL_RTL) rtl/tb_cal_sanity.sv
	vvp -n build/rtl/tb_cal_sanity | tee build/rtl/tb_cal_sanity.log
	grep -q '^sanity_errors = 0$$' build/rtl/tb_cal_sanity.log

# engine alone through the kit's stock flow on sky130hd; the latch bank is on the 0.60 V rail
cal-flow:
	$(PYTHON) flow/cal_flow.py
