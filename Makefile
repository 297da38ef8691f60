SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:

KITS := sky130 sg13g2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATOR := target/release/pistil-gen

# The measure scripts and checks run in an environment of their own under
# build/, because a system python3 may refuse pip ("externally-managed-environment").
VENV := build/venv
PYTHON_PACKAGES := numpy scipy pytest klayout
BASE_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: build test venv rings unit python sizing signoff

build:
	@start=$$(date +%s)
	cargo build --locked --release -p pistil-gen
	for kit in $(KITS); do
		rm -rf build/$$kit
		$(GENERATOR) build --kit $$kit --out build/$$kit
	done
	echo "== build took $$(( $$(date +%s) - start )) s"

venv: $(VENV)/installed

$(VENV)/installed:
	@$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-cache-dir $(PYTHON_PACKAGES)
	touch $@

test: venv build rings unit python sizing signoff
	@echo "== signoff/pending"
	cat signoff/pending

rings: venv
	@start=$$(date +%s)
	status=0
	for kit in $(KITS); do
		python3 checks/rings.py --kit $$kit build/$$kit/gds/*.gds || status=1
	done
	echo "== rings took $$(( $$(date +%s) - start )) s"
	exit $$status

unit:
	@start=$$(date +%s)
	cargo test --locked --release
	echo "== unit took $$(( $$(date +%s) - start )) s"

# pytest exits 5 when it collects nothing, which is no failure while the tree has no Python tests
python: venv
	@if compgen -G "tests/test_*.py" >/dev/null || compgen -G "checks/test_*.py" >/dev/null || compgen -G "measure/test_*.py" >/dev/null; then
		python3 -m pytest -q
	else
		echo "pytest: the tree has no Python tests yet"
	fi

# The fit itself runs outside CI (pistil-gen fit --kit KIT). CI repeats its
# regressions on the committed samples, sizes the core from the fitted file and
# holds the sizes against ngspice.
sizing: venv build
	@start=$$(date +%s)
	status=0
	for kit in $(KITS); do
		rm -rf build/sizing/$$kit build/sizing_check/$$kit
		$(GENERATOR) fit --kit $$kit --check || status=1
		if $(GENERATOR) size --kit $$kit --out build/sizing/$$kit; then
			python3 measure/sizing_check.py --kit $$kit --sizing build/sizing/$$kit --run build/sizing_check/$$kit || status=1
		else
			status=1
		fi
	done
	echo "== sizing took $$(( $$(date +%s) - start )) s"
	exit $$status

# The assoc bench's moderate-inversion figures are read by no spec row, so
# moderate_match.py holds them against their miss rows from each whole run.
# offset_budget.py holds the predicted OTA offset against the offset_sigma row,
# from build/sizing/sky130, which make sizing writes and make test runs first.
# ratio_check.py repeats the ratio bench's worst typical point with a deck of
# its own and with a known current drawn from CT.
# phase_model.py holds the phase-time model against the phase bench of the
# extracted oscillator, with CT at each run's corner. phase_report.py holds
# the bench's figures against the plan's budget lines, printing each miss.
# ct_balance.py holds C_D - C_M on CT to 10 fF (R3.2), and reads
# signoff/pending for its own miss row.
signoff: venv build
	@status=0
	for config in $(CONFIGS); do
		start=$$(date +%s)
		signoff run $$config || status=1
		echo "== $$config took $$(( $$(date +%s) - start )) s"
	done
	start=$$(date +%s)
	for kit in $(KITS); do
		python3 measure/moderate_match.py --kit $$kit || status=1
	done
	echo "== moderate match took $$(( $$(date +%s) - start )) s"
	start=$$(date +%s)
	python3 measure/offset_budget.py --kit sky130 || status=1
	echo "== offset budget took $$(( $$(date +%s) - start )) s"
	start=$$(date +%s)
	python3 measure/ratio_check.py --kit sky130 || status=1
	echo "== ratio check took $$(( $$(date +%s) - start )) s"
	start=$$(date +%s)
	python3 measure/phase_model.py --run build/signoff/potentiostat_sky130 || status=1
	python3 measure/phase_report.py --run build/signoff/potentiostat_sky130 || status=1
	python3 measure/ct_balance.py --run build/signoff/potentiostat_sky130 || status=1
	echo "== phase model, report and CT balance took $$(( $$(date +%s) - start )) s"
	exit $$status
