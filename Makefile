# ---------------------------------------------------------------------------
# Makefile : build, sign-off and tests of talus-gate
# ---------------------------------------------------------------------------

VENV   := .venv
PYTHON ?= $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
KITS   := sky130 sg13g2
SIZED_KITS := sky130 sg13g2

.PHONY: all size build views variants antenna signoff test clean

all: build antenna signoff

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

# A failed install dates the folder back to 1970, so that the next make tries
# again instead of taking a half-made environment for a current one.
$(VENV): pyproject.toml
	python3 -m venv $(VENV) && $(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]' \
	    || { touch -c -d @0 $(VENV); exit 1; }
	touch $(VENV)

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

# The cell is sized into build/ and built from the committed design file;
# sign-off holds the two equal. A fresh sizing runs only when the
# specification, the limits, signoff/pending (read for the rows left open)
# or the tool change.
SIZED   := $(foreach kit,$(SIZED_KITS),build/$(kit)/autozero_amp.toml)
SOURCES := specs/autozero_amp.toml signoff/pending $(wildcard talus_gate/*.py talus_gate/*/*.py templates/*.j2 templates/*/*.j2 signoff/*.toml)

build/%/autozero_amp.toml: $(SOURCES) | $(VENV)
	$(PYTHON) -m talus_gate.cli size --kit $* --out $@

size: $(SIZED)

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

build: $(VENV) $(SIZED)
	$(foreach kit,$(KITS),$(PYTHON) -m talus_gate.cli build --kit $(kit) &&) true

# Copies the sized design, its report and the rebuilt netlists and benches
# over the committed ones.
views: build
	$(foreach kit,$(SIZED_KITS),cp build/$(kit)/autozero_amp.toml build/$(kit)/autozero_amp.sizing.md designs/$(kit)/ &&) true
	$(foreach kit,$(KITS),mkdir -p cells/$(kit) benches/$(kit) && \
	    cp build/$(kit)/autozero_amp.spice cells/$(kit)/ && cp build/$(kit)/ac.spice build/$(kit)/swing.spice build/$(kit)/step.spice benches/$(kit)/ &&) true

# Sizes the specification variants of the tests into tests/cases and records
# the digest of every file that a sizing reads, which the tests compare.
variants: $(VENV)
	$(PYTHON) -m talus_gate.variants

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

antenna: build
	$(foreach kit,$(KITS),PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m talus_gate.cli antenna --kit $(kit) &&) true

signoff: build
	status=0; $(foreach kit,$(KITS),signoff run signoff/autozero_$(kit).toml || status=1;) \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: $(VENV)
	$(PYTHON) -m pytest -q -p no:cacheprovider
	$(MAKE) antenna
	$(MAKE) signoff

clean:
	rm -rf build
