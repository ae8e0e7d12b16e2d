PYTHON ?= python3
CONFIG := signoff/kusnap.toml
JOBS ?= $(shell nproc)

.PHONY: deps run test signoff dac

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
