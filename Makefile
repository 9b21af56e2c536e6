# =============================================================================
# Makefile    nevrflx down-conversion, tests and sign-off
# =============================================================================

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
SETUP   := build/.setup
CONV    := build/signoff/nevrflx.sim.conv/spec/conv/tt

.PHONY: all conv test pytest signoff gm3 dr1 clean

all: conv

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

$(SETUP): requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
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

# The LNA device's gm3 and intercept voltage at tt, from a DC sweep. The
# bench fixes Vgs at its tt operating point, so it runs at tt only.
gm3: $(SETUP)
	@mkdir -p build/gm3 doc/runs
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gm3/
	cd build/gm3 && PDK=ihp-sg13g2 ngspice -b ../../benches/lna_gm3.sp > run.log 2>&1
	@{ echo "# make gm3: benches/lna_gm3.sp at tt, schematic of lna_core"; \
	  grep -E '^(id_ma|gm_ms|gm3_a_v3|vip3_mv) = ' build/gm3/run.log; } > doc/runs/lna_gm3_tt.txt
	@test $$(grep -c ' = ' doc/runs/lna_gm3_tt.txt) -eq 4 || { echo "gm3: figures missing"; exit 1; }
	cat doc/runs/lna_gm3_tt.txt

# Branch impedances of diplexer_in at every corner of the limits.
dr1: $(SETUP)
	@mkdir -p doc/runs
	@echo "# make dr1: benches/diplexer_in_z.sp, schematic of diplexer_in" > doc/runs/diplexer_in_z.txt
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim signoff/nevrflx.toml diplexer_in_z --corner $$corner \
	    | grep '^diplexer_in_z ' >> doc/runs/diplexer_in_z.txt || exit 1; \
	done
	cat doc/runs/diplexer_in_z.txt

clean:
	rm -rf build
