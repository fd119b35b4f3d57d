# lean-trace
BOOT_PYTHON ?= $(shell command -v python3.11 || command -v python3)
PYTHON := .venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: setup run test unit-tests sample-devices sample-liberty clean

setup: .venv/installed

.venv/installed: pyproject.toml
	$(BOOT_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# full device table, ring grid, wire study, domino claim, keeper sizing, Liberty and whole paths
run: setup
	$(PYTHON) -m leantrace.cli devices --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli ring --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli wires --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli domino --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli keeper --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli liberty --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli paths --jobs $(JOBS)

# the CI steps; pytest runs on one core, so the device sample and the Liberty corner run beside it
test: setup
	rm -rf build/ci
	$(MAKE) --no-print-directory -j2 --output-sync=line unit-tests sample-devices sample-liberty
	$(PYTHON) -m leantrace.cli wires --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.cli domino --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.cli keeper --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.sta check build/ci/wires/spef/*/*/*.spef
	$(PYTHON) -m leantrace.consistency build/ci
	signoff run signoff/lean-trace.toml
	signoff run signoff/liberty.toml

unit-tests: setup
	$(PYTHON) -m pytest -q

sample-devices: setup
	$(PYTHON) -m leantrace.cli devices --sample ci --jobs $(JOBS) --out build/ci

sample-liberty: setup
	$(PYTHON) -m leantrace.cli liberty --corner tt_150C_1v80 --jobs $(JOBS) --no-route --out build/ci/lib

clean:
	rm -rf build results
