# numthreshwave build and checks

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
KITS ?= sky130A ihp-sg13g2

# Cells of both kits
# CI rebuilds CI_CELLS from an empty cache; make characterise builds every cell, and the
# others are committed under liberty/<kit>/ with the report of that run.
CI_CELLS := inv_2,nand2_1,xor2_1,buf_8
ALL_CELLS_sky130A := inv_2,nand2_1,xor2_1,and2_4,mux2_1,buf_8
ALL_CELLS_ihp-sg13g2 := inv_2,nand2_1,xor2_1,and2_1,mux2_1,buf_8
CELLS ?=
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
SIGNOFF_CONFIGS ?= sky130hd sg13g2

VENV := .venv
INSTALLED := $(VENV)/.installed
NUMTHRESHWAVE := $(VENV)/bin/numthreshwave

GRIDS := tests/cases/rc_grid.csv,tests/cases/rc_heldout.csv

.PHONY: install characterise characterise-ci liberty test sweep sweep-all playback sta-peer sta-peer-all mapping paths \
  paths-all pending signoff check report

install: $(INSTALLED)

# Create the venv
$(VENV)/bin/python:
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' \
	  || { echo "install: $(PYTHON) is older than Python 3.11, pass a newer one as PYTHON=" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)

# Install the package and its test tools
$(INSTALLED): pyproject.toml | $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --quiet -e ".[test]"
	touch $@

# Characterise each kit and join its cells into one library file
# With no CELLS, each kit takes its own list, since the and2 drive differs between the kits.
characterise: install
	@for kit in $(KITS); do \
	  start=$$(date +%s); \
	  cells='$(CELLS)'; \
	  case $$kit in \
	    sky130A) all='$(ALL_CELLS_sky130A)' ;; \
	    ihp-sg13g2) all='$(ALL_CELLS_ihp-sg13g2)' ;; \
	    *) echo "characterise: no cell list for kit $$kit" >&2; exit 1 ;; \
	  esac; \
	  $(NUMTHRESHWAVE) characterise --kit $$kit --cells $${cells:-$$all} --out build/lib/$$kit --jobs $(JOBS); \
	  $(NUMTHRESHWAVE) library --kit $$kit --out build/lib/$$kit; \
	  echo "characterise: $$kit took $$(( $$(date +%s) - start )) s"; \
	done

# Characterise the CI cells from an empty cache
characterise-ci: install
	rm -rf build/cache
	@$(MAKE) --no-print-directory characterise CELLS=$(CI_CELLS)

# Rewrite Liberty from stored tables
# A fault's build runs this in a copy of the project, so it installs nothing, runs no
# ngspice and names no absolute path.
liberty:
	@for kit in $(KITS); do \
	  tables=(build/lib/$$kit/*.mvtm.json); \
	  if [[ ! -e $${tables[0]} ]]; then echo "liberty: no tables in build/lib/$$kit" >&2; exit 1; fi; \
	  $(NUMTHRESHWAVE) liberty "$${tables[@]}" --out build/lib/$$kit; \
	done

# Write the characterisation report and plots
report: install
	$(VENV)/bin/python -m numthreshwave.report --out build/report/characterise.md --plots build/report/plots

# Run pytest in two processes side by side
# The second takes the session, cell and reference tests, which spend most of their time in
# ngspice, and every other test file goes to the first. The second's output follows the first's.
TEST_SHARD := tests/test_session.py tests/test_cells.py tests/test_reference.py tests/test_path_reference.py \
  tests/test_pin_match.py tests/test_holding.py tests/test_band.py tests/test_crosstalk_reference.py

test: install
	@mkdir -p build; \
	$(VENV)/bin/python -m pytest $(TEST_SHARD) > build/test-shard.log 2>&1 & shard=$$!; \
	status=0; \
	$(VENV)/bin/python -m pytest tests $(addprefix --ignore=,$(TEST_SHARD)) || status=$$?; \
	wait $$shard || status=$$?; \
	echo "test: $(TEST_SHARD), run beside the tests above:"; \
	cat build/test-shard.log; \
	exit $$status

# Sweep the CI cells on the grid and held-out loads, and gate MVTM and the table current source
sweep: install
	$(NUMTHRESHWAVE) sweep --grid $(GRIDS) --kits sky130A,ihp-sg13g2 --cells $(CI_CELLS) --jobs $(JOBS)

# Sweep every cell of build/lib, as make characterise left it, and write the accuracy reports
# The current source's report splits its worst errors with ngspice runs of its own, so it is
# written even where a gate fails, and the sweep's status is kept for the end.
sweep-all: install
	status=0; \
	$(NUMTHRESHWAVE) sweep --grid $(GRIDS) --kits sky130A,ihp-sg13g2 --out build/sweep-all --jobs $(JOBS) \
	  --report build/report/accuracy.md || status=$$?; \
	if [[ $$status -gt 1 ]]; then exit $$status; fi; \
	$(VENV)/bin/python -m numthreshwave.current_report --results build/sweep-all --tables build/lib \
	  --out build/report/current-source.md; \
	exit $$status

# Play the table current source back in ngspice as a table2D source on nand2_1 of each kit
# Both edges of A to Y at 20 ps on the specification's load, against the project's solve.
playback: install
	$(NUMTHRESHWAVE) playback --kit $$(tr " " , <<< "$(KITS)") --cell nand2_1 --arc A:Y:rise,A:Y:fall --slew 20p \
	  --load pi:Cn=20f,R=500,Cf=480f --report build/report/playback.md

# Time the CI cells on the SPEF nets by OpenSTA under each calculator beside the drive methods
# Each net file is read back first. Points that make sweep ran come from the ngspice cache.
NETS := tests/cases/net_*.spef

sta-peer: install
	$(NUMTHRESHWAVE) sta-peer --net $(NETS) --kits sky130A,ihp-sg13g2 --cells $(CI_CELLS) --jobs $(JOBS) \
	  --sweep-grid $(GRIDS)

# Time every cell of build/lib, as make characterise left it, and write the report
sta-peer-all: install
	$(NUMTHRESHWAVE) sta-peer --net $(NETS) --kits sky130A,ihp-sg13g2 --out build/sta-peer-all --jobs $(JOBS) \
	  --sweep-grid $(GRIDS) --report build/report/sta-peer.md

# Join the rebuilt and committed cells into each kit's library file, and map the designs onto it
# A rebuilt cell comes from build/lib and every other cell from its committed Liberty.
DESIGNS := tests/cases/adder4.v tests/cases/parity8.v

mapping: install
	@for kit in $(KITS); do \
	  $(NUMTHRESHWAVE) library --kit $$kit --out build/library/$$kit --from build/lib/$$kit --from liberty/$$kit; \
	done
	$(NUMTHRESHWAVE) map --kits $$(tr " " , <<< "$(KITS)") --library build/library --design $(DESIGNS) \
	  --out build/mapping

# Time the whole paths of tests/cases/paths against one ngspice run each, and read their SDF back
# The gate needs only the library file of make mapping, the SPEF and ngspice, so it judges every
# path. MVTM and the table current source time the paths whose cells all have tables here, which
# in CI are the paths of CI cells alone.
paths: install
	$(NUMTHRESHWAVE) paths --kit $$(tr " " , <<< "$(KITS)") --library build/library --jobs $(JOBS)

# Time every path by every method on the tables and library files of make characterise
paths-all: install
	$(NUMTHRESHWAVE) paths --kit $$(tr " " , <<< "$(KITS)") --library build/lib --out build/paths-all --jobs $(JOBS) \
	  --report build/report/paths.md

pending: install
	$(VENV)/bin/python -m numthreshwave.pending signoff/pending

# Run every configuration
# Each runs to the end whatever the other gave. The verdict is taken from the last line,
# because PARTIAL exits 0 just as OPEN does.
signoff:
	@mkdir -p build; \
	failed=0; \
	for name in $(SIGNOFF_CONFIGS); do \
	  echo "signoff: $$name"; \
	  signoff run signoff/$$name.toml 2>&1 | tee build/signoff-$$name.txt || true; \
	  verdict=$$(tail -n 1 build/signoff-$$name.txt | tr -d '\r' | sed 's/[[:space:]]*$$//'); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "signoff: $$name ended with $$verdict" ;; \
	    *) echo "signoff: $$name ended with '$$verdict'" >&2; failed=1 ;; \
	  esac; \
	done; \
	exit $$failed

# Run the whole check
# A failed install or characterisation stops the chain, because every later step would
# judge a stale venv or stale Liberty. Later failures let the remaining steps run.
check:
	@failed=0; \
	summary=(); \
	for step in install characterise-ci test sweep playback sta-peer mapping paths pending signoff; do \
	  echo "check: $$step"; \
	  start=$$(date +%s); \
	  if $(MAKE) --no-print-directory $$step; then result=passed; else result=failed; failed=1; fi; \
	  seconds=$$(( $$(date +%s) - start )); \
	  echo "check: $$step $$result in $$seconds s"; \
	  summary+=("$$(printf '  %-16s %-7s %6d s' $$step $$result $$seconds)"); \
	  if [[ $$result == failed && ( $$step == install || $$step == characterise-ci ) ]]; then break; fi; \
	done; \
	echo; \
	echo "== steps =="; \
	printf '%s\n' "$${summary[@]}"; \
	echo; \
	echo "== signoff/pending =="; \
	cat signoff/pending; \
	exit $$failed
