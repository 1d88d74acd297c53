# muster-card: the main job and the tests; each sets up the venv first
KITS ?= sky130 sg13g2
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export TMPDIR ?= /tmp

# numeric kernels, pinned so that every x86-64 host with AVX2 computes the same bits as this one;
# muster_card/pins.py holds the same values and refuses to run under others
export OPENBLAS_NUM_THREADS := 1
export OPENBLAS_CORETYPE := Haswell
export NPY_DISABLE_CPU_FEATURES := X86_V4,AVX512_ICL,AVX512_SPR
# glibc hands each freed model array back to the kernel and faults it in again on the next
# evaluation; a 64 MB trim threshold keeps them, which speeds the fit and changes no result
export MALLOC_TRIM_THRESHOLD_ := 67108864

.PHONY: all test setup pipeline unit signoff reports pending clean

all: setup pipeline signoff reports

test: setup pipeline unit signoff reports

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml constraints.txt build-constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -c constraints.txt pip
	$(BIN)/pip install --quiet --no-cache-dir -c constraints.txt --build-constraint build-constraints.txt -e '.[test]'
	$(BIN)/python -m muster_card.pins
	touch $@

pipeline:
	@start=$$(date +%s); for kit in $(KITS); do $(BIN)/muster-card all $$kit || exit 1; done; \
	echo "pipeline took $$(( $$(date +%s) - start )) s"

unit:
	@start=$$(date +%s); $(BIN)/python -m pytest -q --durations=5; status=$$?; \
	echo "unit tests took $$(( $$(date +%s) - start )) s"; exit $$status

# every configuration and variant runs whole; any FAIL or ERROR fails the target. A variant
# whose library was not written (no cell released) is not run, and must stand in signoff/pending.
signoff:
	@status=0; for model in card kit; do \
	  start=$$(date +%s); \
	  if [ ! -f build/lib/sky130/$$model/tt.lib ]; then \
	    echo "signoff sky130 $$model: not run, because the pipeline wrote no $$model library"; \
	    grep -q "^muster:unbuilt:sky130-$$model-liberty " signoff/pending || { echo "  and signoff/pending does not list it"; status=1; }; \
	    continue; \
	  fi; \
	  if grep -q "^muster:unbuilt:sky130-$$model-liberty " signoff/pending; then \
	    echo "signoff sky130 $$model: the library was written, so its row in signoff/pending must go"; status=1; \
	  fi; \
	  signoff run signoff/sky130.toml -D model=$$model > build/signoff-sky130-$$model.txt 2>&1; \
	  tail -n 40 build/signoff-sky130-$$model.txt; \
	  tail -n 1 build/signoff-sky130-$$model.txt | grep -q -e "SIGNOFF PASS" -e "SIGNOFF OPEN" || status=1; \
	  echo "signoff sky130 $$model took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# the characteriser's figures read signoff's report of the kit variant
reports:
	@for kit in $(KITS); do \
	  if [ ! -f muster_card/cells/$$kit.toml ]; then echo "reports $$kit: no cell table, so no cells report"; continue; fi; \
	  $(BIN)/python -m muster_card.cells.report $$kit || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
