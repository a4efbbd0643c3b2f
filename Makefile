# ---------------------------------------------------------------------------
# Makefile : build, sign-off and tests of talus-gate
# ---------------------------------------------------------------------------

VENV   := .venv
PYTHON ?= $(VENV)/bin/python
KITS   := sky130

.PHONY: all build views antenna signoff test clean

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
# Views
# ---------------------------------------------------------------------------

build: $(VENV)
	$(foreach kit,$(KITS),$(PYTHON) -m talus_gate.cli build --kit $(kit) &&) true

# Copies the rebuilt netlists and benches over the committed ones.
views: build
	$(foreach kit,$(KITS),cp build/$(kit)/autozero_amp.spice cells/$(kit)/ && cp build/$(kit)/ac.spice benches/$(kit)/ &&) true

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

antenna: build
	$(foreach kit,$(KITS),$(PYTHON) -m talus_gate.cli antenna --kit $(kit) &&) true

signoff: build
	status=0; $(foreach kit,$(KITS),signoff run signoff/autozero_$(kit).toml || status=1;) \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: $(VENV)
	$(PYTHON) -m pytest -q -p no:cacheprovider
	$(MAKE) antenna
	$(MAKE) signoff

clean:
	rm -rf build
