# cellar-watch: `make` characterises the embedded default (dfxtp_1, dfrtp_4, dfbbp_1 and sdfxtp_1 at P1
# tt_025C_1v80 and P2 tt_025C_0v90, every shipped arc), writes one Liberty per cell and point,
# merges them per point and runs every sign-off gate into build/report.md.  `make test` runs
# the test suite, whose sign-off is the fixed CI sample (kit/points.py CI_SAMPLE_CELLS).
PYTHON ?= python3.11
VENV ?= .venv
PY := $(VENV)/bin/python
CW := $(PY) -m cellar_watch.cli
BUILD ?= build
CELLS ?= dfxtp_1 dfrtp_4 dfbbp_1 sdfxtp_1
POINTS ?= tt_025C_1v80 tt_025C_0v90

SOURCES := $(wildcard cellar_watch/*.py cellar_watch/*/*.py cellar_watch/*/templates/*)
CELL_LIBS := $(foreach p,$(POINTS),$(foreach c,$(CELLS),$(BUILD)/lib/cells/$(c)__$(p).lib))
MERGED := $(foreach p,$(POINTS),$(BUILD)/lib/cellar_watch__$(p).lib)

.PHONY: all test venv clean
all: $(BUILD)/report.md

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@
venv: $(VENV)/.installed

# one Liberty per cell and point: build/lib/cells/<cell>__<point>.lib
# (run folders are reused when their job is unchanged, so a source change reruns only what it touches)
$(BUILD)/lib/cells/%.lib: $(VENV)/.installed $(SOURCES)
	$(CW) liberty --build $(BUILD) --cell $(word 1,$(subst __, ,$*)) --point $(word 2,$(subst __, ,$*)) -o $@

# merged per point, by group
.SECONDEXPANSION:
$(BUILD)/lib/cellar_watch__%.lib: $$(foreach c,$$(CELLS),$(BUILD)/lib/cells/$$(c)__$$*.lib)
	$(CW) merge --name cellar_watch__$* -o $@ $^

$(BUILD)/report.md: $(MERGED) $(SOURCES) UNMET.md
	$(CW) signoff --build $(BUILD) $(foreach c,$(CELLS),--cell $(c))

test: $(VENV)/.installed
	$(PY) -m pytest -q

clean:
	rm -rf $(BUILD)
