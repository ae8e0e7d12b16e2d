PYTHON ?= python3
CONFIG := signoff/kusnap.toml
JOBS ?= $(shell nproc)

.PHONY: deps run test signoff dac crossings

deps:
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v signoff >/dev/null || { echo "signoff is not installed: the project's sign-off command is needed" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

run: deps
	signoff sim $(CONFIG) clock power --corner tt -j $(JOBS) --out build/signoff/run

test: deps
	$(PYTHON) -m pytest -q

signoff: deps
	signoff run $(CONFIG) -j $(JOBS)

dac:
	$(PYTHON) ip/kusnap_dac.py

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSING_CORNERS := slow,ff_hot_low,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
CROSSING_BENCHES := ref_start dac_steps ramp_current trips bracket

# a missed row leaves signoff sim with exit 1; the misses are recorded in the table and the log
crossings: deps
	signoff sim crossings/kusnap_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		-j $(JOBS) --out build/crossings > crossings/last_run.txt; echo "signoff sim exit $$?" >> crossings/last_run.txt
	cat crossings/last_run.txt
	$(PYTHON) crossings/table.py build/crossings/spec/values.csv doc/crossings_table.rst
