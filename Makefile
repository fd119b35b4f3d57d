# lean-trace
BOOT_PYTHON ?= $(shell command -v python3.11 || command -v python3)
PYTHON := .venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: setup run test unit-tests sample-devices clean

setup: .venv/installed

.venv/installed: pyproject.toml
	$(BOOT_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# full device table, ring grid, wire study, domino claim and keeper sizing
run: setup
	$(PYTHON) -m leantrace.cli devices --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli ring --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli wires --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli domino --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli keeper --jobs $(JOBS)

# the CI steps; pytest runs on one core, so the device sample runs beside it
test: setup
	$(MAKE) --no-print-directory -j2 --output-sync=line unit-tests sample-devices
	$(PYTHON) -m leantrace.cli wires --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.cli domino --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.cli keeper --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.wires.sta check build/ci/wires/spef/*/*/*.spef
	$(PYTHON) -m leantrace.consistency build/ci
	signoff run signoff/lean-trace.toml

unit-tests: setup
	$(PYTHON) -m pytest -q

sample-devices: setup
	rm -rf build/ci
	$(PYTHON) -m leantrace.cli devices --sample ci --jobs $(JOBS) --out build/ci

clean:
	rm -rf build results
