# ---------------------------------------------------------------------------
# Makefile : build, sign-off and tests of talus-gate
# ---------------------------------------------------------------------------

PYTHON ?= python3
KITS   := sky130

.PHONY: all build views antenna signoff test clean

all: build antenna signoff

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

build:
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

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider
	$(MAKE) antenna
	$(MAKE) signoff

clean:
	rm -rf build
