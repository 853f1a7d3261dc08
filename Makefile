# tonlatch: the main job, the tests, one bench at one corner, the whole sign-off.
#   make                      the pattern bench at the typical corner (the main job)
#   make test                 the project's own tests (pytest; .ci/run calls this)
#   make sim BENCH=access CORNER=ss_cold [SAMPLES=20]   one bench at one corner
#   make stim                 regenerate the benches' stimulus and save lists
#   make signoff              signoff run, whole (as CI runs it)
CONFIG  := signoff/tonlatch.toml
BENCH   ?= pattern
CORNER  ?= tt
PYTHON  ?= python3
SAMPLES ?=

.PHONY: all pattern test sim stim signoff
all: pattern

pattern:
	signoff sim $(CONFIG) pattern --corner tt

test:
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

stim:
	$(PYTHON) benches/patterns.py

signoff:
	signoff run $(CONFIG)
