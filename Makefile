# cellar-watch: `make` characterises the embedded default (dfxtp_1, dfrtp_4, dfbbp_1 and sdfxtp_1 at P1
# tt_025C_1v80 and P2 tt_025C_0v90, every shipped arc) into candidates (one Liberty per cell and
# point, build/candidates/cells/), judges every arc (G3, G4, G7), writes the released Liberty from
# the arcs that pass (build/lib/cells/<cell>__<point>.lib, merged per point into
# build/lib/cellar_watch__<point>.lib), runs G1, G2 and G5 on it and writes build/report.md.
# `make test` runs the test suite, whose sign-off is the fixed CI sample (kit/points.py CI_SAMPLE_CELLS).
PYTHON ?= python3.11
VENV ?= .venv
PY := $(VENV)/bin/python
CW := $(PY) -m cellar_watch.cli
BUILD ?= build
CELLS ?= dfxtp_1 dfrtp_4 dfbbp_1 sdfxtp_1
POINTS ?= tt_025C_1v80 tt_025C_0v90

SOURCES := $(wildcard cellar_watch/*.py cellar_watch/*/*.py cellar_watch/*/templates/*)
CANDIDATES := $(foreach p,$(POINTS),$(foreach c,$(CELLS),$(BUILD)/candidates/cells/$(c)__$(p).lib))

.PHONY: all test venv clean
# a sign-off that exits 1 leaves no report.md behind: the next `make` judges again, never passes on a stale one
.DELETE_ON_ERROR:
all: $(BUILD)/report.md

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@
venv: $(VENV)/.installed

# one candidate Liberty per cell and point: build/candidates/cells/<cell>__<point>.lib, every
# characterised arc (run folders are reused when their job is unchanged, so a source change reruns
# only what it touches; `make -j2` characterises two side by side)
$(BUILD)/candidates/cells/%.lib: $(VENV)/.installed $(SOURCES)
	$(CW) liberty --build $(BUILD) --cell $(word 1,$(subst __, ,$*)) --point $(word 2,$(subst __, ,$*)) -o $@

# judge, then write: the released per-cell Liberty and the merged file per point (by group, from
# the released cells), G1/G2/G5 on them, build/report.md; exit 1 where a gate fails or a withheld
# model is not listed in UNMET.md
$(BUILD)/report.md: $(CANDIDATES) $(SOURCES) UNMET.md
	$(CW) signoff --build $(BUILD) $(foreach c,$(CELLS),--cell $(c))

test: $(VENV)/.installed
	$(PY) -m pytest -q

clean:
	rm -rf $(BUILD)
