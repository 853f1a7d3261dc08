# tonlatch: the main job, the tests, one bench at one corner, the whole sign-off.
#   make                      the pattern bench at the typical corner (the main job)
#   make test                 the project's own tests (pytest; .ci/run calls this)
#   make sim BENCH=access CORNER=ss_cold [SAMPLES=20]   one bench at one corner
#   make stim                 regenerate the benches' stimulus and save lists
#   make netlists             regenerate tl_row, tl_array and tonlatch from the leaf cells
#   make layout               draw the word row (build/layout/tl_row.gds)
#   make pictures             the drawn row's pictures in doc/ (committed)
#   make signoff              signoff run, whole (as CI runs it)
#   make crossings            short benches at the crossing corners, doc/crossings.md (not in CI)
CONFIG  := signoff/tonlatch.toml
BENCH   ?= pattern
CORNER  ?= tt
PYTHON  ?= python3
PYTHON_EXE ?= $(error PYTHON_EXE, a Python with the klayout module, is not set)
SAMPLES ?=

.PHONY: all pattern test sim stim netlists layout pictures signoff crossings
all: pattern

pattern: layout
	signoff sim $(CONFIG) pattern --corner tt

test:
	$(PYTHON) -m pytest -q tests

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

stim:
	$(PYTHON) benches/patterns.py

netlists:
	$(PYTHON) cells/netlists.py

layout:
	$(PYTHON_EXE) layout/tl_row.py build/layout/tl_row.gds

pictures: layout
	$(PYTHON_EXE) layout/plot_row.py build/layout/tl_row.gds doc/tl_row.png

signoff: layout
	signoff run $(CONFIG)

crossings: layout
	$(PYTHON) crossings/run.py
