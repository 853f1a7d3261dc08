# tonlatch build and sign-off
CONFIG  := signoff/tonlatch.toml
BENCH   ?= pattern
CORNER  ?= tt
PYTHON  ?= python3
PYTHON_EXE ?= $(error PYTHON_EXE, a Python with the klayout module, is not set)
SAMPLES ?=
TESTS   ?= tests

# ngspice's heap on transparent huge pages: a whole-macro deck holds 1.7 GB, and its
# page walks cost about 6 % of its CPU
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

.PHONY: all pattern test sim stim netlists layout rules lef pictures signoff crossings characterise
all: pattern

pattern: layout
	signoff sim $(CONFIG) pattern --corner tt

# Install what the tests import where it is missing
# No cache is written, so an empty HOME serves.
test:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || { \
	  echo "test: installing pytest and matplotlib"; \
	  $(PYTHON) -m pip install --quiet --no-cache-dir pytest matplotlib; }
	$(PYTHON) -m pytest -q $(TESTS)

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

stim:
	$(PYTHON) benches/patterns.py

netlists:
	$(PYTHON) cells/netlists.py

layout:
	$(PYTHON_EXE) layout/tl_row.py build/layout/tl_row.gds build/layout/tl_row_stack.gds
	$(PYTHON_EXE) layout/tonlatch.py build/layout/tonlatch.gds
	$(PYTHON_EXE) layout/lef.py build/layout/tonlatch.gds build/layout/tonlatch.lef

# The kit's front-end rules on gates and their Vt implants, on every drawn cell
rules: layout
	$(PYTHON_EXE) layout/front_end.py build/layout/tl_row.gds build/layout/tl_row_stack.gds build/layout/tonlatch.gds

# Renew the committed LEF abstract from the drawn macro
lef: layout
	mkdir -p lef
	cp build/layout/tonlatch.lef lef/tonlatch.lef

pictures: layout
	$(PYTHON_EXE) layout/plot_row.py build/layout/tl_row.gds doc/tl_row.png
	$(PYTHON_EXE) layout/plot_macro.py build/layout/tonlatch.gds doc

signoff: layout
	signoff run $(CONFIG)

crossings: layout
	$(PYTHON) crossings/run.py

# The model's curves, boundaries and sigmas at every corner, outside CI
characterise: layout
	signoff sim model/characterise.toml characterise --corner tt,ss_cold,ss_hot,ff_hot,fs_cold --out build/characterise
