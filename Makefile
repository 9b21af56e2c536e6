# =============================================================================
# Makefile    nevrflx down-conversion, tests and sign-off
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
SETUP   := build/.setup
CONV    := build/signoff/nevrflx.sim.conv/spec/conv/tt

.PHONY: all conv test pytest signoff gm3 clean

all: conv

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

$(SETUP): requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

# -----------------------------------------------------------------------------
# Down-conversion at typical
# -----------------------------------------------------------------------------

conv: $(SETUP)
	signoff sim signoff/nevrflx.toml conv --corner tt
	$(PYTHON) measure/plot.py $(CONV)/conv.dat doc/plots/conv_spectrum_tt.png

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# -----------------------------------------------------------------------------
# Recorded sweeps
# -----------------------------------------------------------------------------

gm3: $(SETUP)
	signoff sim signoff/nevrflx.toml lna_gm3 --corner tt | tee doc/runs/lna_gm3_tt.txt

clean:
	rm -rf build
