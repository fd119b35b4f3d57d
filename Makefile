# lean-trace
BOOT_PYTHON ?= $(shell command -v python3.11 || command -v python3)
PYTHON := .venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: setup run test clean

setup: .venv/installed

.venv/installed: pyproject.toml
	$(BOOT_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# full device table, ring grid, wire study and domino claim
run: setup
	$(PYTHON) -m leantrace.cli devices --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli ring --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli wires --jobs $(JOBS)
	$(PYTHON) -m leantrace.cli domino --jobs $(JOBS)

# the CI steps, in order
test: setup
	$(PYTHON) -m pytest -q
	rm -rf build/ci
	$(PYTHON) -m leantrace.cli devices --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.cli wires --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.cli domino --sample ci --jobs $(JOBS) --out build/ci
	$(PYTHON) -m leantrace.wires.sta check build/ci/wires/spef/*/*/*.spef
	$(PYTHON) -m leantrace.consistency build/ci
	signoff run signoff/lean-trace.toml

clean:
	rm -rf build results
