# =============================================================================
# Makefile    nevrflx down-conversion, tests and sign-off
# =============================================================================

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
SETUP   := build/.setup
CONV    := build/signoff/nevrflx.sim.conv/spec/conv/tt

.PHONY: all conv test pytest rules signoff gds extracted layout-plot model model-corners crossings settle mismatch gm3 dr1 clean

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
# Each cell is drawn on its own, so one drawing can be remade alone. The
# kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names, so every drawing gets a folder of its own, or
# two drawings that run at once (the planted faults' builds) break each
# other.

DRAWN   := lna_core gilbert bias
GDS     := $(DRAWN:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: $(GDS)

build/gds/%.gds: layout/core.py layout/%.py
	@command -v klayout >/dev/null || { echo "klayout is missing"; exit 1; }
	@mkdir -p build/tmp/$*
	TMPDIR=$$PWD/build/tmp/$* $(KLAYOUT) -r layout/core.py -rd out=build/gds -rd cells=$*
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

# The kit's LU.b and wide-metal spacing, measured apart from its deck, and
# the current density of every drawn cell at currents that rules.py
# simulates on the top's schematic at every corner (about 20 s).
rules: $(SETUP) $(GDS)
	$(PYTHON) layout/rules.py $(GDS)
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	$(PYTHON) layout/rules.py density --out build/rules $(GDS)

layout-plot: doc/plots/layout_core.png

doc/plots/layout_core.png: $(GDS) layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd out=$@ -rd cells="$(GDS)"

# -----------------------------------------------------------------------------
# Verilog-A model
# -----------------------------------------------------------------------------
# signoff loads the compiled model into every ngspice run ([spice] osdi), so
# every simulation needs it.

MODEL       := build/model/nevrflx.osdi
MODEL_RUN   := build/model/runs/tt/spec/model/tt

$(MODEL): model/nevrflx.va
	@command -v openvaf >/dev/null || { echo "openvaf is missing"; exit 1; }
	@mkdir -p $(@D)
	openvaf model/nevrflx.va -o $@

# The model bench at tt, then the cascade budget of its block runs and the
# plot of its two-tone runs.
model: build/model/runs/tt.txt
	@cat build/model/runs/tt.txt
	$(PYTHON) model/budget.py $(MODEL_RUN)/blocks.json
	$(PYTHON) measure/twotone_plot.py $(MODEL_RUN)/transistor_two_tone/tones.dat \
	  $(MODEL_RUN)/model_two_tone_high/tones.dat doc/plots/two_tone_tt.png

# -----------------------------------------------------------------------------
# Down-conversion at typical
# -----------------------------------------------------------------------------

conv: $(SETUP) $(EXTRACTED) $(MODEL)
	signoff sim signoff/nevrflx.toml conv --corner tt
	$(PYTHON) measure/plot.py $(CONV)/conv.dat doc/plots/conv_spectrum_tt.png

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# test runs pytest, rules and every sign-off configuration side by side,
# each into its own log under build/test, since the receiver's runs keep
# the cores busy for most of the time. The logs are printed whole in a
# fixed order once all have ended, and a job that failed or left no exit
# status fails the target.
TEST_JOBS := pytest rules $(CONFIGS:signoff/%.toml=signoff-%)

test: $(SETUP) $(EXTRACTED) $(MODEL)
	@rm -rf build/test && mkdir -p build/test
	@for job in $(TEST_JOBS); do \
	  ( $(MAKE) --no-print-directory $$job > build/test/$$job.log 2>&1; \
	    echo $$? > build/test/$$job.rc ) & \
	done; \
	wait; \
	status=0; \
	for job in $(TEST_JOBS); do \
	  echo "== $$job"; \
	  cat build/test/$$job.log; \
	  rc=$$(cat build/test/$$job.rc 2>/dev/null || echo none); \
	  [ "$$rc" = 0 ] || { echo "== $$job failed (exit status $$rc)"; status=1; }; \
	done; \
	exit $$status

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%: $(SETUP) $(EXTRACTED) $(MODEL)
	signoff run signoff/$*.toml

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
dr1: $(SETUP) $(MODEL)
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

CROSSINGS   := ss_cold ff_hot_low ff_hot_high ss_bcs ff_wcs
CROSS_BENCH := nevrflx:conv nevrflx:loop nevrflx:nf nevrflx:s11 nevrflx:idle \
               nevrflx:startup nevrflx:ramp nevrflx:headroom nevrflx:diplexer_in_z lna_core:lna_core \
               gilbert:gilbert bias:bias_step
CROSS_RUNS  := $(foreach corner,$(CROSSINGS),$(foreach run,$(CROSS_BENCH), \
               build/crossings/$(word 1,$(subst :, ,$(run)))-$(corner)-$(word 2,$(subst :, ,$(run))).txt))

crossings: $(CROSS_RUNS)
	@mkdir -p doc/runs
	@{ echo "# make crossings: signoff sim of each bench at each crossing, on a copy"; \
	  echo "# of its configuration with the corners of benches/crossings.toml"; \
	  echo; cat $(CROSS_RUNS); } > doc/runs/crossings.txt
	@cat doc/runs/crossings.txt

build/crossings/%.txt: benches/crossings.toml $(EXTRACTED) $(MODEL) | $(SETUP)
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
# Settled figures
# -----------------------------------------------------------------------------
# conv as CI runs it and again to 5 us at tt and ss_cold. Each figure of the
# CI run is set beside its value in the last window of the long run, and
# the target fails where one is further from it than 0.1 dB (0.5 mV for
# the gates).

SETTLE_CORNERS := tt ss_cold
SETTLE_STOP    := 5u
SETTLE         := build/settle

SETTLE_RUNS    := $(foreach corner,$(SETTLE_CORNERS),$(SETTLE)/short-$(corner).log $(SETTLE)/long-$(corner).log)

# One run a corner and length, each on one core, so make -j4 runs all four.
$(SETTLE)/%.log: benches/conv.sp $(EXTRACTED) $(MODEL) | $(SETUP)
	@mkdir -p $(@D)
	@run=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2); \
	at=; [ $$run = long ] && at="--at tstop=$(SETTLE_STOP)"; \
	command="signoff sim signoff/nevrflx.toml conv --corner $$corner $$at -j 1 --out $(SETTLE)/$*"; \
	echo "$$command"; $$command > $@.tmp 2>&1; mv $@.tmp $@

settle: $(SETTLE_RUNS)
	@mkdir -p doc/runs
	@status=0; \
	{ echo "# make settle: signoff sim signoff/nevrflx.toml conv --corner CORNER, and again"; \
	  echo "# with --at tstop=$(SETTLE_STOP); drawn cells extracted. A figure agrees within 0.1 dB"; \
	  echo "# of its value in the last 100 ns of the long run (0.5 mV for the gates)."; } > $(SETTLE)/settle.txt; \
	for corner in $(SETTLE_CORNERS); do \
	  { echo; echo "$$corner"; echo; \
	    $(PYTHON) measure/settle.py $(SETTLE)/short-$$corner/spec/conv/$$corner \
	      $$(ls -d $(SETTLE)/long-$$corner/spec/conv/*/ | head -n 1) 2>&1 || status=1; \
	  } >> $(SETTLE)/settle.txt; \
	done; \
	cp $(SETTLE)/settle.txt doc/runs/settle.txt; cat doc/runs/settle.txt; exit $$status

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

MISMATCH := 100

mismatch: $(SETUP) $(EXTRACTED) $(MODEL)
	@mkdir -p doc/runs
	signoff sim signoff/nevrflx.toml leak --corner tt --samples $(MISMATCH) > build/mismatch_leak.log 2>&1
	$(PYTHON) measure/samples.py build/signoff/nevrflx.sim.leak/spec/leak \
	  lo_if_dbv:max lo_mif_dbv:max lo_ant_dbm:max > build/mismatch_leak.txt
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

# -----------------------------------------------------------------------------
# Datasheet sweeps
# -----------------------------------------------------------------------------
# Each tone run is one frequency and level of benches/tone.sp at one corner,
# build/sheet/tone/CORNER/MHZ_DBM.txt, through a copy of the configuration
# that adds the corner as make crossings does. Every run has a folder of its
# own and uses one core, so make -j4 runs four at once. A run that misses
# or fails is recorded as it is.
#
# The runs read build/extracted as it stands and never remake it, because a
# fresh extraction would rewrite the netlists under benches that are running.
# The compiled model is only loaded by these decks, so it is order-only.

SHEET            := build/sheet
SHEET_LOCKED     := tt ss_hot ss_cold ff_cold
SHEET_CORNERS    := $(SHEET_LOCKED) ff_hot_low ff_hot_high ss_bcs ff_wcs
SHEET_CONFIGS    := $(SHEET_CORNERS:%=$(SHEET)/nevrflx-%.toml)
SHEET_NOTE       := figures from the schematic with the drawn cells extracted
P1DB_STEP        := 2
P1DB_TOP         := -10

SELECTIVITY_RUNS := $(SHEET_CORNERS:%=$(SHEET)/selectivity/%.txt) $(SHEET_CORNERS:%=$(SHEET)/tone/%/850_-50.txt)
P1DB_CURVES      := $(SHEET_CORNERS:%=$(SHEET)/p1db/%.txt)

.PHONY: selectivity p1db sheet-plots sheet-extracted

sheet-extracted:
	@for netlist in $(EXTRACTED); do \
	  test -s $$netlist || { echo "$$netlist is missing: make extracted"; exit 1; }; \
	done

$(SHEET)/nevrflx-%.toml: benches/crossings.toml
	@mkdir -p $(@D)
	@{ echo 'include = "signoff/nevrflx.toml"'; echo; \
	  grep -q 'name *= *"$*"' signoff/nevrflx.limits.toml || \
	  awk -v RS= -v name='"$*"' 'index($$0, name) { print; print "" }' benches/crossings.toml; \
	} > $@

# --- model bench --------------------------------------------------------------
# The model bench at every corner and crossing, each in its own folder,
# recorded with the budget of each (use -j).

MODEL_CORNERS := $(SHEET_CORNERS)
MODEL_RUNS    := $(MODEL_CORNERS:%=build/model/runs/%.txt)

model-corners: $(MODEL_RUNS)
	@mkdir -p doc/runs
	@{ echo "# make model-corners: signoff sim of the model bench at each corner and crossing,"; \
	  echo "# drawn cells extracted; figures marked param_ are the fitted model"; \
	  echo; cat $(MODEL_RUNS); } > doc/runs/model_corners.txt
	@cat doc/runs/model_corners.txt

build/model/runs/%.txt: $(SHEET)/nevrflx-%.toml $(EXTRACTED) $(MODEL) | $(SETUP)
	@mkdir -p $(@D)
	@command="signoff sim $(SHEET)/nevrflx-$*.toml model --corner $* --out build/model/runs/$*"; \
	$$command > build/model/runs/$*.log 2>&1; \
	{ echo "\$$ $$command"; \
	  grep -v '^param_' build/model/runs/$*/spec/model/$*/command.log 2>/dev/null | grep ' = ' || \
	    echo "no figures: $$(tail -n 3 build/model/runs/$*.log)"; \
	  echo; } > $@

$(SHEET)/tone/%.txt: benches/tone.sp measure/post.py $(SHEET_CONFIGS) | $(SETUP) $(MODEL) sheet-extracted
	@mkdir -p $(@D) $(SHEET)/runs
	@corner=$(*D); point=$(*F); mhz=$${point%%_*}; dbm=$${point#*_}; \
	out=$(SHEET)/runs/tone-$$corner-$$point; \
	command="signoff sim $(SHEET)/nevrflx-$$corner.toml tone --corner $$corner --at ftone=$${mhz}e6 --at pin_dbm=$$dbm -j 1 --out $$out"; \
	echo "$$command"; \
	$$command > $$out.log 2>&1; \
	{ echo "\$$ $$command"; \
	  cat $$out/spec/tone/*/post.log 2>/dev/null | grep ' = ' || \
	    echo "no figures: $$(tail -n 3 $$out.log | tr '\n' ' ')"; } > $@

# --- selectivity --------------------------------------------------------------
# The selectivity bench gives the image and IF rejection, and a tone run at
# 850 MHz the half-IF line, each at every corner.

$(SHEET)/selectivity/%.txt: benches/selectivity.sp measure/post.py $(SHEET_CONFIGS) | $(SETUP) $(MODEL) sheet-extracted
	@mkdir -p $(@D) $(SHEET)/runs
	@out=$(SHEET)/runs/selectivity-$*; \
	command="signoff sim $(SHEET)/nevrflx-$*.toml selectivity --corner $* -j 1 --out $$out"; \
	echo "$$command"; \
	$$command > $$out.log 2>&1; \
	{ echo "\$$ $$command"; \
	  cat $$out/spec/selectivity/*/post.log 2>/dev/null | grep ' = ' || \
	    echo "no figures: $$(tail -n 3 $$out.log | tr '\n' ' ')"; } > $@

selectivity: $(SELECTIVITY_RUNS)
	@mkdir -p doc/runs
	@$(PYTHON) measure/selectivity.py $(SHEET)/selectivity $(SHEET)/tone $(SHEET_CORNERS) > $(SHEET)/selectivity.txt; \
	status=$$?; \
	{ echo "# make selectivity: signoff sim $(SHEET)/nevrflx-CORNER.toml selectivity --corner CORNER, and tone --at ftone=850e6 --at pin_dbm=-50, $(SHEET_NOTE)"; \
	  echo; \
	  echo "Rejection of each unwanted tone at -50 dBm against the conversion gain at its"; \
	  echo "own IF line, 800 MHz LO. The selectivity bench takes the image at 693.3 MHz"; \
	  echo "and the antenna tone at 100 MHz from the last 300 ns of 1 us, and the gain is"; \
	  echo "its wanted pair interpolated to 100 MHz. The half-IF tone at 850 MHz is a tone"; \
	  echo "run of its own, last 100 ns of 0.9 us."; \
	  echo; cat $(SHEET)/selectivity.txt; } > doc/runs/selectivity.txt; \
	cat doc/runs/selectivity.txt; exit $$status

# --- input compression --------------------------------------------------------
# The input rises by P1DB_STEP dB from -50 dBm until the gain has fallen by
# more than 1 dB, and one run at the midpoint then narrows the bracket to
# 1 dB. measure/p1db.py chooses each next input.

$(SHEET)/p1db/%.txt: $(SHEET)/tone/%/900_-50.txt measure/p1db.py
	@mkdir -p $(@D)
	@while dbm=$$($(PYTHON) measure/p1db.py next $(P1DB_STEP) $(P1DB_TOP) $(SHEET)/tone/$*/900_*.txt) && \
	  [ -n "$$dbm" ]; do \
	  $(MAKE) --no-print-directory $(SHEET)/tone/$*/900_$$dbm.txt || exit 1; \
	done; \
	ls $(SHEET)/tone/$*/900_*.txt > $@

p1db: $(P1DB_CURVES)
	@mkdir -p doc/runs
	@$(PYTHON) measure/p1db.py record $(SHEET)/tone $(SHEET_CORNERS) > $(SHEET)/p1db.txt; \
	status=$$?; \
	{ echo "# make p1db: signoff sim $(SHEET)/nevrflx-CORNER.toml tone --corner CORNER --at ftone=900e6 --at pin_dbm=DBM, $(SHEET_NOTE)"; \
	  echo; \
	  echo "Conversion gain at 900 MHz against available input power, stepped by"; \
	  echo "$(P1DB_STEP) dB from -50 dBm until it falls by more than 1 dB, with one run at the"; \
	  echo "midpoint of the last step. The input P1dB is interpolated linearly in dB"; \
	  echo "between the two runs around the 1 dB fall from the gain at -50 dBm."; \
	  echo; cat $(SHEET)/p1db.txt; } > doc/runs/p1db.txt; \
	cat doc/runs/p1db.txt; exit $$status

# --- plots --------------------------------------------------------------------
# The loop runs at every corner and crossing, and the plot shows the case and
# corner of least margin, with the least of the locked corners beside it.

SHEET_AC_RUNS := $(SHEET)/ac/input_sweep-tt.txt $(SHEET_CORNERS:%=$(SHEET)/ac/loop-%.txt)
SHEET_LOOPS   := $(foreach corner,$(SHEET_CORNERS),$(SHEET)/runs/loop-$(corner)/spec/loop/$(corner))

$(SHEET)/ac/%.txt: benches/input_sweep.sp benches/loop.sp $(SHEET_CONFIGS) | $(SETUP) $(MODEL) sheet-extracted
	@mkdir -p $(@D) $(SHEET)/runs
	@run=$*; bench=$${run%%-*}; corner=$${run#*-}; \
	command="signoff sim $(SHEET)/nevrflx-$$corner.toml $$bench --corner $$corner -j 1 --out $(SHEET)/runs/$*"; \
	echo "$$command"; \
	$$command > $(SHEET)/runs/$*.log 2>&1; \
	{ echo "\$$ $$command"; \
	  grep "^$$bench $$corner:" $(SHEET)/runs/$*.log || \
	    echo "no figures: $$(tail -n 3 $(SHEET)/runs/$*.log | tr '\n' ' ')"; } > $@

sheet-plots: $(SHEET_AC_RUNS) measure/sheet_plot.py
	@mkdir -p doc/runs doc/plots
	@status=0; \
	$(PYTHON) measure/sheet_plot.py input doc/plots/lna_nf_s11_tt.png \
	  $(SHEET)/runs/input_sweep-tt/spec/input_sweep/tt > $(SHEET)/input_plot.txt 2>&1 || status=1; \
	$(PYTHON) measure/sheet_plot.py loop doc/plots/reflex_loop_gain.png \
	  --locked "$(SHEET_LOCKED)" $(SHEET_LOOPS) > $(SHEET)/loop_plot.txt 2>&1 || status=1; \
	{ echo "# make sheet-plots: signoff sim $(SHEET)/nevrflx-CORNER.toml input_sweep or loop --corner CORNER, then measure/sheet_plot.py, $(SHEET_NOTE)"; \
	  echo; cat $(SHEET_AC_RUNS); \
	  echo; echo "LNA noise figure and S11 from 850 to 950 MHz at tt, doc/plots/lna_nf_s11_tt.png:"; \
	  echo; cat $(SHEET)/input_plot.txt; \
	  echo; echo "Reflex loop gain, doc/plots/reflex_loop_gain.png:"; \
	  echo; cat $(SHEET)/loop_plot.txt; } > doc/runs/sheet_plots.txt; \
	cat doc/runs/sheet_plots.txt; exit $$status
