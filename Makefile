PYTHON := .venv/bin/python
CORNER ?= tt
BENCHES := vco divider pump pfd jitter model loop

.PHONY: all main test unit signoff seeds clean

all: main

# SET-UP
.venv/ready: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
main: .venv/ready
	signoff sim signoff/isslo.toml $(BENCHES) --corner $(CORNER) -j 8 --out build/main
	@cat build/main/spec/table.md

# CI
test: unit signoff

unit: .venv/ready
	$(PYTHON) -m pytest -q tests

signoff: .venv/ready
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	signoff run signoff/isslo.toml

# LONGER SWEEPS
seeds: .venv/ready
	signoff sim signoff/isslo.toml pump_seeds --corner tt --out build/seeds

clean:
	rm -rf build
