# =============================================================================
# Makefile    nevrflx down-conversion, tests and sign-off
# =============================================================================

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
SETUP   := build/.setup
CONV    := build/signoff/nevrflx.sim.conv/spec/conv/tt

.PHONY: all conv test pytest rules signoff gds extracted layout-plot crossings mismatch gm3 dr1 clean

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
# Drawn core
# -----------------------------------------------------------------------------
# Each cell is drawn on its own, so one drawing can be remade alone.

DRAWN   := lna_core gilbert bias
GDS     := $(DRAWN:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: $(GDS)

build/gds/%.gds: layout/core.py layout/%.py
	@command -v klayout >/dev/null || { echo "klayout is missing"; exit 1; }
	$(KLAYOUT) -r layout/core.py -rd out=build/gds -rd cells=$*
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# Magic's netlist holds one device per finger, which slows the receiver
# transients about sixfold, so the receiver simulates it with the fingers
# of each device folded together and every wiring capacitor kept.
EXTRACTED := $(DRAWN:%=build/extracted/%.folded.spice)

extracted: $(EXTRACTED)

build/extracted/%.folded.spice: build/gds/%.gds circuits/%.spice layout/fold.py signoff/%.toml
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* > build/extracted/$*.log 2>&1 || \
	  { cat build/extracted/$*.log; exit 1; }
	$(PYTHON) layout/fold.py build/extracted/$*.spice $@

# The kit's LU.b and wide-metal spacing, measured apart from its deck.
rules: $(SETUP) $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

layout-plot: doc/plots/layout_core.png

doc/plots/layout_core.png: $(GDS) layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd out=$@ -rd cells="$(GDS)"

# -----------------------------------------------------------------------------
# Down-conversion at typical
# -----------------------------------------------------------------------------

conv: $(SETUP) $(EXTRACTED)
	signoff sim signoff/nevrflx.toml conv --corner tt
	$(PYTHON) measure/plot.py $(CONV)/conv.dat doc/plots/conv_spectrum_tt.png

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: pytest rules signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) $(EXTRACTED)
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

# -----------------------------------------------------------------------------
# Corner crossings
# -----------------------------------------------------------------------------
# Every run gets a configuration of its own, which includes the signed-off
# one and adds its crossing from benches/crossings.toml (ss_cold is a
# locked corner already), so runs can go side by side under make -j.
# A run that misses or fails is recorded as it is.

CROSSINGS   := ss_cold ff_hot_low ss_bcs ff_wcs
CROSS_BENCH := nevrflx:conv nevrflx:loop nevrflx:nf nevrflx:s11 nevrflx:idle \
               nevrflx:startup nevrflx:diplexer_in_z lna_core:lna_core \
               gilbert:gilbert bias:bias_step
CROSS_RUNS  := $(foreach corner,$(CROSSINGS),$(foreach run,$(CROSS_BENCH), \
               build/crossings/$(word 1,$(subst :, ,$(run)))-$(corner)-$(word 2,$(subst :, ,$(run))).txt))

crossings: $(CROSS_RUNS)
	@mkdir -p doc/runs
	@{ echo "# make crossings: signoff sim of each bench at each crossing, on a copy"; \
	  echo "# of its configuration with the corners of benches/crossings.toml"; \
	  echo; cat $(CROSS_RUNS); } > doc/runs/crossings.txt
	@cat doc/runs/crossings.txt

build/crossings/%.txt: benches/crossings.toml $(EXTRACTED) | $(SETUP)
	@mkdir -p $(@D)
	@config=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2); \
	bench=$$(echo $* | cut -d- -f3); toml=build/crossings/$*.toml; \
	{ echo "include = \"signoff/$$config.toml\""; echo; \
	  grep -q "name *= *\"$$corner\"" signoff/$$config.toml signoff/nevrflx.limits.toml || \
	  awk -v RS= -v name="\"$$corner\"" 'index($$0, name) { print; print "" }' benches/crossings.toml; \
	} > $$toml; \
	command="signoff sim $$toml $$bench --corner $$corner"; \
	$$command > build/crossings/$*.log 2>&1; \
	{ echo "\$$ $$command"; \
	  grep -E "^$$bench $$corner:|^row |^Not a sign-off" build/crossings/$*.log || \
	    echo "no figures: $$(tail -n 3 build/crossings/$*.log)"; \
	  echo; } > $@

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

MISMATCH := 100

mismatch: $(SETUP) $(EXTRACTED)
	@mkdir -p doc/runs
	signoff sim signoff/nevrflx.toml leak --corner tt --samples $(MISMATCH) > build/mismatch_leak.log 2>&1
	$(PYTHON) measure/samples.py build/signoff/nevrflx.sim.leak/spec/leak \
	  lo_if_dbv:max lo_ant_dbm:max > build/mismatch_leak.txt
	signoff sim signoff/nevrflx.toml loop --corner tt --samples $(MISMATCH) > build/mismatch_loop.log 2>&1
	$(PYTHON) measure/samples.py build/signoff/nevrflx.sim.loop/spec/loop \
	  gain_margin_db:min margin_cm_ao_db:min margin_dm_a_db:min > build/mismatch_loop.txt
	@{ echo "# make mismatch: signoff sim signoff/nevrflx.toml leak and loop --corner tt"; \
	  echo "# --samples $(MISMATCH), fixed seeds; spread by measure/samples.py"; \
	  echo; echo "leak"; cat build/mismatch_leak.txt; \
	  echo; echo "loop"; cat build/mismatch_loop.txt; } > doc/runs/mismatch.txt
	@cat doc/runs/mismatch.txt

clean:
	rm -rf build
