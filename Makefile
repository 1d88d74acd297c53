# muster-card: the main job and the tests; each sets up the venv first
KITS ?= sky130
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export TMPDIR ?= /tmp

.PHONY: all test setup pipeline unit signoff pending clean

all: setup pipeline signoff

test: setup pipeline unit signoff pending

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir --upgrade pip
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

pipeline:
	@start=$$(date +%s); for kit in $(KITS); do $(BIN)/muster-card all $$kit || exit 1; done; \
	echo "pipeline took $$(( $$(date +%s) - start )) s"

unit:
	@start=$$(date +%s); $(BIN)/python -m pytest -q --durations=5; status=$$?; \
	echo "unit tests took $$(( $$(date +%s) - start )) s"; exit $$status

# every configuration and variant runs whole; any FAIL or ERROR fails the target
signoff:
	@status=0; for model in card kit; do \
	  start=$$(date +%s); \
	  signoff run signoff/sky130.toml -D model=$$model > build/signoff-sky130-$$model.txt 2>&1; \
	  tail -n 40 build/signoff-sky130-$$model.txt; \
	  tail -n 1 build/signoff-sky130-$$model.txt | grep -q -e "SIGNOFF PASS" -e "SIGNOFF OPEN" || status=1; \
	  echo "signoff sky130 $$model took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
