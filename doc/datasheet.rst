=====================================================
nevrflx 900 MHz reflex receiver front end, datasheet
=====================================================

1 Design
========

nevrflx is a receiver front end for IHP SG13G2 at 1.2 V. A 900 MHz antenna
tone is amplified by a pseudo-differential, inductively degenerated cascode
LNA, mixed down to 100 MHz by a double-balanced Gilbert cell driven by an
800 MHz LO, returned to the LNA gates through an RC low-pass, and amplified
a second time by the same LNA at 100 MHz. Band-pass and band-stop diplexers
at the LNA input and output steer the two frequencies, and a source-follower
buffer drives the differential IF pins. The reflex arrangement follows *RF
CMOS receiver front-end using a reflex amplifier* (chapters 3, 4 and 6). The
second pass saves the separate IF amplifier and its current.

The RF branch from the 900 MHz tank to the mixer is a capacitive divider
with an image notch at the mixer input (a series 25 nH and 2.07 pF to vss,
resonant at 700 MHz). It gives the mixer about 9 dB less RF at tt than a
plain DC block would, which lowers every IM3 term that the returned IF
makes in the shared LNA, and rejects the 700 MHz image by 20 dB or more.
A series 25 nH and 104.4 pF from each antenna pin to vss shorts antenna
tones near 100 MHz (the FM broadcast band) before they reach the LNA gate,
where the IF pass would amplify them.

An enable pin powers the receiver down between pages. With en low the
bias cell switches off its core, its start-up pull-up and every mirror, and
pulls each bias line to vss, so the supply draws leakage only. When en
rises the start-up circuit restarts the core, and a fast start shorts the
gate bias resistors of the LNA and the mixer's RF pair for 0.28 to 0.47 us.
For the first part of it a copy of each bias replica (vb_lna, vb_mix, vcas
and vlo_cm) is switched in beside it, so that the islands charge twice as
fast at the replica's own voltage, and the islands then settle on the
replicas alone before fast falls.

Every circuit is a hand-written SPICE subcircuit of sg13_lv MOS, rppd and
cap_cmim. The coils are lumped models of external parts with a Q of 10.
lna_core, gilbert and bias are drawn, and every receiver figure below
simulates their extracted netlists (capacitance only). The other leaf blocks
are schematics with estimated wire loads. The design holds no logic, so it
has no logic bench, no OpenROAD flow and no logic fault.

The block diagram below shows the signal path.

::

    rf_p/n --> diplexer_in --> lna_core --> diplexer_out --RF--> gilbert <-- lo_p/n
                  ^  (RF+IF)                    |                   |
                  |                             IF                  IF
                  +-------- if_return <---------+-------------------+
                                                |
                                                v
                                            if_buffer --> if_p/n (1 kohm || 1 pF)
    bias --> every block

2 Ports
=======

The top cell ``nevrflx rf_p rf_n lo_p lo_n if_p if_n en vdd vss``
(circuits/nevrflx.spice) has the ports below.

========== ========= =====================================================
Port       Direction Description
========== ========= =====================================================
rf_p, rf_n input     antenna, 100 ohm differential, AC-coupled inside
lo_p, lo_n input     800 MHz LO, DC-coupled to the quad gates, self-biased
if_p, if_n output    100 MHz IF, source-follower outputs near 0.6 V
en         input     enable, active high, CMOS level, a gate only
vdd, vss   supply    1.14 to 1.26 V
========== ========= =====================================================

3 Operating conditions
======================

The figures hold over the conditions below. The four locked corners are run
by CI. The four crossings are run by make targets and recorded under
doc/runs/.

============ ======= ======= ========= ========== =====================
Corner       Process Supply  Temp      Passives   Run by
============ ======= ======= ========= ========== =====================
tt           tt      1.20 V  27 C      typical    CI
ss_hot       ss      1.14 V  85 C      wcs        CI
ss_cold      ss      1.14 V  -20 C     wcs        CI
ff_cold      ff      1.26 V  -20 C     bcs        CI
ff_hot_low   ff      1.14 V  85 C      bcs        make targets
ss_bcs       ss      1.14 V  -20 C     bcs        make targets
ff_wcs       ff      1.26 V  -20 C     wcs        make targets
ff_hot_high  ff      1.26 V  85 C      bcs        make targets
============ ======= ======= ========= ========== =====================

The antenna is a 100 ohm differential source through a bench balun whose
centre tap returns through 25 ohm. No antenna input above the input P1dB
(section 6.5) is rated. Device voltages were not checked above it at the
corners, and well above it the IF buffer's follower gates swing beyond the
thin-oxide devices' voltage rating. With a -20 dBm tone at tt they reach
2.01 V against vss while the gain is 5.2 dB compressed (a scratch copy of
the tone bench, commit e4c32ab, extracted). The IF load is 1 kohm in
parallel with 1 pF, differential. Gain is taken from the available source
voltage, half the EMF, to the differential IF voltage across the load.

4 External coils
================

Every coil is an external part, modelled as L with a series R that gives
Q = 10 at its design frequency f0 (circuits/coil.spice). The differential
ones are fitted once per half.

========================= ============ ======= ======= =====
Coil                      Block        L       f0      Count
========================= ============ ======= ======= =====
FM-band trap              diplexer_in  25 nH   100 MHz 2
input trap                diplexer_in  200 nH  100 MHz 2
gate                      diplexer_in  26 nH   900 MHz 2
IF branch                 diplexer_in  800 nH  100 MHz 2
degeneration              lna          1.5 nH  900 MHz 2
common-mode degeneration  lna          15 nH   200 MHz 1
900 MHz tank              diplexer_out 7.5 nH  900 MHz 2
100 MHz tank              diplexer_out 190 nH  100 MHz 2
output trap               diplexer_out 150 nH  100 MHz 2
image notch               diplexer_out 25 nH   700 MHz 2
IF low-pass               diplexer_out 330 nH  100 MHz 2
========================= ============ ======= ======= =====

5 LO drive
==========

The LO pins are self-biased at vlo_cm through 0.5 kohm of rppd each, so
the drive is AC-coupled. The LO interface is a 50 ohm source through 2 pF
per side. A larger coupling capacitor charges more slowly from the
weak vlo_cm copy (7.5 kohm) and lengthens the wake-up. Every figure below
uses the drive of the table (benches/fixture.spice).

=========================== ==========================================
Parameter                   Value
=========================== ==========================================
Frequency                   800 MHz (1.25 ns)
Waveform                    trapezoid, +-0.3 V per side, 0.6 V peak differential
Edges                       100 ps
Source                      50 ohm per side, 2 pF coupling
Static states (loop bench)  +-0.6 V differential DC through 50 ohm per side
Silent (nf, s11)            source present, amplitude 0, quad balanced
=========================== ==========================================

6 Results
=========

The conversion gain is the 100 MHz line of the differential IF voltage over
the 900 MHz line of the available source voltage, both taken by
measure/post.py from the last 100 ns of a 0.9 us transient with steps of
at most 20 ps (trtol=20, 0.04 dB below 10 ps steps at tt).
The record is resampled to 4096 uniform points and transformed without a
taper, since 100 ns holds whole periods of 100, 800 and 900 MHz. The
receiver starts powered down with the LO running, and en rises at 10 ns.
The fast start ends by 0.47 us at every corner and crossing (row
fast_start), so the windows from 0.7 us follow it by 0.2 us or more. The
bench prints the gain of the window before the last and the move of the
LNA gates over both windows (gate_drift_mv) in every run. ``make settle``
(doc/runs/settle.txt, extracted) compares every printed figure with the
last window of a 5 us run at tt and ss_cold. The table is from the design
before the RF branch and was not run again, so its gains are not the
present design's. Its runs used 10 ps steps, before conv moved to 20 ps.

========== ============ ============ =========== ==================
Corner     Gain, 0.9 us Gain, 5 us   Difference  LNA gates, 0.9 us
========== ============ ============ =========== ==================
tt         40.96 dB     41.03 dB     -0.073 dB   0.23 and 0.59 mV low
ss_cold    37.24 dB     37.45 dB     -0.213 dB   1.09 and 0.80 mV low
========== ============ ============ =========== ==================

In that run the 0.9 us record at ss_cold read 0.21 dB low, against the
0.1 dB that make settle allows, and one LNA gate at tt was 0.09 mV outside
its 0.5 mV. With its switch closed the LNA gate island sits about 1 mV
below vb_lna, and after fast falls it creeps back through 52 kohm with
1.3 us, whose tail the short record does not wait for. The cause of the
offset was not found (doc/notes/fast-start-half-microsecond.md). On the
present design the 0.9 us record at ss_cold still reads low by more than
0.1 dB against a 5 us record (signoff/pending), so every conversion gain
of this datasheet is somewhat below its settled value. The two runs of
make settle at ss_cold on commit e4c32ab give 30.30 and 30.67 dB, 0.36 dB
apart, with both LNA gates 1.4 and 1.6 mV low (extracted). tt was not run
again.


6.1 Against the specification
-----------------------------

Each binding row of the specification is met at the four locked corners.
The transistor figures come from CI's ``signoff run signoff/nevrflx.toml``
with the drawn cells extracted. The model figures come from the model bench
of the same run (section 7).

========================================== ============ ========== ========= ==========
Row                                        Limit        Worst      At        Source
========================================== ============ ========== ========= ==========
Conversion gain at tt                      >= 28 dB     32.2 dB    tt        extracted
Conversion gain                            >= 28 dB     30.3 dB    ss_cold   extracted
Supply power at tt                         <= 14 mW     11.3 mW    tt        extracted
LNA noise figure at 900 MHz                <= 4.0 dB    2.36 dB    ss_hot    extracted
S11, 880 to 920 MHz                        <= -8 dB     -15.2 dB   ss_hot    extracted
Reflex loop gain margin                    >= 10 dB     27.1 dB    ff_cold   extracted
Largest idle line at the IF pins           <= -50 dBV   -112.9 dBV tt        extracted
Supply current after a 50 us ramp          >= 5 mA      6.64 mA    ss_cold   extracted
Model gain against the transistors         <= 1.5 dB    0.78 dB    ss_hot    model and extracted
IIP3, tones at 895 and 905 MHz             >= -28 dBm   -22.5 dBm  ss_hot    model
Cascaded noise figure (stretch, estimate)  <= 6 dB      7.60 dB    ff_cold   budget, unmet
IIP3 (stretch)                             >= -22 dBm   -22.5 dBm  ss_hot    model, unmet
========================================== ============ ========== ========= ==========

These figures come from a whole run of .ci/run in a fresh clone of
commit 307da55 (26.2 minutes on 8 cores). The idle line includes the
LO-harmonic bins, measured against the 100 ns before the kick, and the
open balun tap. The two stretch rows that miss stand in signoff/pending.
The transistor two-tone meets the stretch intercept at every corner
(section 6.5), and the model misses it at ss_hot by 0.5 dB because its
worse IM3 side is not the transistors'.

The rows of the project's own that the same run holds are the conversion
gain floor of 30 dB (30.3 dB at ss_cold), image rejection of at least
15 dB (19.9 dB at ff_cold), rejection of a 100 MHz antenna tone of at
least 40 dB (42.6 dB at ff_cold), the stretch intercept at tt (-18.5 dBm
against -22 dBm) and the power-down, wake-up and headroom rows of
section 6.2.

6.2 At every corner and crossing
--------------------------------

The first table gives each figure at the locked corners, from the same CI
run as section 6.1 (commit 307da55, extracted core). Supply power is a row
at tt alone, so CI prints it only there. The supply current with en low is
the largest of the three low intervals, one of which holds en at 0.3 vdd.

================================ =========== =========== =========== ===========
Figure                           tt          ss_hot      ss_cold     ff_cold
================================ =========== =========== =========== ===========
Conversion gain (dB)             32.25       32.15       30.30       31.13
Supply power (mW)                11.33       -           -           -
LNA noise figure (dB)            2.20        2.36        1.89        2.23
S11, worst 880-920 MHz (dB)      -17.81      -15.24      -17.81      -17.51
Loop gain margin (dB)            28.94       29.36       31.32       27.06
Largest idle line (dBV)          -112.9      -128.3      -120.4      -121.6
Current after start-up (mA)      9.56        9.67        6.64        9.80
Least Vds - Vdsat (mV)           190         91          75          177
Fast start, en to fast (us)      0.31        0.35        0.47        0.28
Wake-up (us)                     0.49        0.49        0.59        0.39
Gate settling after ramp (us)    3.68        6.07        6.39        1.15
Supply current, en low (nA)      253         216         15          637
Restart current change (%)       0.0048      0.0030      0.0014      0.0162
Image rejection (dB)             24.7        22.4        22.2        19.9
100 MHz antenna tone (dB)        51.1        45.7        44.1        42.6
IIP3, model (dBm)                -18.5       -22.5       -21.0       -16.5
Model gain error (dB)            0.39        0.78        0.67        0.51
Cascaded NF, estimate (dB)       6.17        5.81        5.43        7.60
================================ =========== =========== =========== ===========

The crossings were run on the present design for the conversion gain
(conv, on a copy of the configuration with the crossing added, as ``make
crossings`` builds it) and for the selectivity (``make
build/sheet/selectivity/CORNER.txt``, doc/runs/selectivity.txt), both
extracted. The other benches were last run at the crossings on commit
79cbe22, before the RF branch, the image notch and the FM-band trap, and
were not run again (doc/runs/crossings.txt holds that run).

================================ =========== =========== =========== ===========
Figure                           ff_hot_low  ff_hot_high ss_bcs      ff_wcs
================================ =========== =========== =========== ===========
Conversion gain (dB)             31.70       33.02       29.39       32.22
Image rejection (dB)             20.0        20.1        20.0        22.2
100 MHz antenna tone (dB)        43.1        44.2        40.9        46.0
================================ =========== =========== =========== ===========

The conversion gain spreads 3.6 dB over the corners and crossings (29.4 to
33.0 dB), within the 5 dB of the linearity plan, but ss_bcs lies 0.6 dB
below the plan's 30 dB floor (the specification's 28 dB holds). It stands
in signoff/pending. The selectivity bench's own gain at ss_bcs reads
28.9 dB, because it is interpolated from its wanted pair.

6.3 Noise
---------

The LNA noise figure is the .noise of the RF pass with the quad balanced,
taken at the mixer input and referred to the source EMF, with the 290 K
noise of the 100 ohm source added. It is flat within 0.05 dB from 850 to
950 MHz at tt (doc/plots/lna_nf_s11_tt.png, ``make sheet-plots``).

.. image:: plots/lna_nf_s11_tt.png

The cascaded noise figure is an estimate, because the mixer is clocked and
ngspice has no periodic noise analysis. model/budget.py builds it from the
.noise of each pass, each with its own devices only, referred to the
antenna EMF through the block gains. The mixer's own noise is taken at its
output at 100 MHz with the quad held static and referred through its
conversion gain. The image term is the source and the RF pass at 700 MHz,
which the mixer converts like the wanted band, and the third-harmonic term
the same at 2.3 and 2.5 GHz, converted by the switch's third harmonic. The
noise that the quad makes while its LO edges cross, when all four devices
conduct, and the bands of higher LO harmonics are left out. The table gives
the shares of the noise factor above 1 at tt (model bench of CI's run of
307da55).

================================= ========= ==================================
Share of F - 1 at tt              Value     From
================================= ========= ==================================
RF pass (LNA, diplexers, bias)    0.656     .noise at the mixer input, 900 MHz
Image band                        0.083     source and RF pass at 700 MHz
LO third harmonic bands           0.006     source and RF pass at 2.3 and 2.5 GHz
Mixer                             1.745     .noise at the mixer output, quad static
IF pass (return, LNA, buffer)     0.655     .noise at the IF pins, 100 MHz
Cascaded noise figure             6.17 dB
================================= ========= ==================================

The RF branch gives the mixer about 9 dB less RF for the intercept, so the
mixer and the IF pass now weigh more than the RF pass, and the estimate
exceeds the 6 dB stretch row at tt (6.17 dB) and ff_cold (7.60 dB). The
image notch has taken the image band from about half of the noise factor
to a tenth of it. The LNA noise figure itself, the binding row, stays at
2.36 dB or less.

6.4 Input match
---------------

S11 is the reflection at the 100 ohm antenna port with the quad balanced,
worst over 880 to 920 MHz. Its worst value at the locked corners is
-15.2 dB at ss_hot (CI's run of 307da55). The FM-band trap is j140 ohm in
shunt at each antenna pin at 900 MHz. The plot in section 6.3 is from the
design before the traps and was not made again.

6.5 Linearity
-------------

The row's IIP3 comes from the Verilog-A model with two tones at 895 and
905 MHz, -45 dBm each, and the IM3 line taken is the larger of 85 and
115 MHz. A second run at -55 dBm checks the slopes (fundamental 1 and IM3
3, each within 0.1). Both run at 2 ps steps, whose numerical floor lies
near -115 dBc. At tt the model bench also runs the transistors with two
tones of -45 dBm each and compares the intercepts, on the worse line and
on each side. The figures below come from the model bench of CI's run of
307da55 (the transistor two-tone extracted).

====================================== ========== ==========
IIP3 at tt, -45 dBm tones              85 MHz     115 MHz
====================================== ========== ==========
Model                                  -16.2 dBm  -18.5 dBm
Transistors                            -18.2 dBm  -18.0 dBm
Model less transistors                 2.0 dB     -0.5 dB
====================================== ========== ==========

The worse lines differ by 0.31 dB, within the project's goal of 3 dB. On
each side alone the model is 2.0 dB off on the 85 MHz side, because its
IF tilt is not the transistors' (signoff/pending). The budget, with all
terms in phase, gives -17.7 dBm.

.. image:: plots/two_tone_tt.png

The plot is from the design before the RF branch and was not made again.

The intercept is set by the RF that reaches the mixer. The IF that the
mixer returns to the LNA gate moves the RF gain of the shared LNA, and
that cross product follows the returned IF at the gate, not the IF swing
at the drain. A longer cascode and less IF gain were tried and moved the
intercept by 0.1 and 0.3 dB (doc/notes/cascode-length-cross-modulation.md),
so the RF branch gives the mixer about 9 dB less RF at tt instead
(doc/notes/rf-branch-notch-and-stretch-iip3.md). The budget splits the
intercept into terms at tt, each the intercept that the term would give
alone.

======================================== ========== ==========
Term at tt                               Before     Present
======================================== ========== ==========
RF gain moved by the IF output swing     -24.3 dBm  -13.6 dBm
Mixer's own cubic                        -19.4 dBm  -14.2 dBm
IF output cubic                          -19.1 dBm  -9.3 dBm
Gate cubic, RF by IF by IF               -11.8 dBm  0.4 dBm
Gate cubic, IF pass                      -8.8 dBm   3.4 dBm
Gate cubic, RF by RF by IF               0.7 dBm    3.6 dBm
Gate cubic, RF pass                      3.7 dBm    6.6 dBm
======================================== ========== ==========

The transistor two-tone meets the stretch intercept of -22 dBm at every
locked corner, on its worse side -18.2 dBm at tt, -19.7 dBm at ss_hot,
-20.5 dBm at ss_cold and -16.7 dBm at ff_cold (scratch copies of the
two-tone deck, extracted, doc/notes/rf-branch-notch-and-stretch-iip3.md).
The model gives -22.5 dBm at ss_hot, so the stretch row misses there by
0.5 dB.

The model is valid for small signals only. Its cubic terms are not
bounded, so it diverges in compression, and no valid input range is given
(signoff/pending).

Input P1dB is the available input power at which the conversion gain of the
conv bench has fallen 1 dB below its value at -50 dBm (``make p1db``,
doc/runs/p1db.txt, extracted). The record is from the design before the
RF branch and was not run again.

6.6 Selectivity
---------------

The image notch at the mixer input and the FM-band trap at the antenna
pins set the selectivity (section 1). One transient of 1 us through the
whole receiver carries four tones of -50 dBm each (benches/selectivity.sp):
a wanted pair at 893.3 and 913.3 MHz, an image tone at 693.3 MHz and an
antenna tone at exactly 100 MHz. Their IF lines (93.3, 113.3, 106.7 and
100 MHz) each have a bin of their own in the last 300 ns, which
measure/post.py reads with a Hann taper. Each rejection is the wanted
pair's gain, interpolated in dB to the unwanted line's own IF, against
the unwanted tone's gain. The image tone is 6.7 MHz below the exact image,
which reads 0.4 to 1.4 dB away from a 700 MHz tone over the cmim corners
(doc/notes/selectivity-bench-bins.md). The model bench runs the deck on
the transistors at every corner, so the rows image_rejection and
if_rejection gate CI. The table gives the figures (extracted).

=========== ============= ============= ===============
Corner      Image (dB)    100 MHz (dB)  Run
=========== ============= ============= ===============
tt          24.7          51.1          CI, 307da55
ss_hot      22.4          45.7          CI, 307da55
ss_cold     22.2          44.1          CI, 307da55
ff_cold     19.9          42.6          CI, 307da55
ff_hot_low  20.0          43.1          make, 307da55
ff_hot_high 20.1          44.2          make, 307da55
ss_bcs      20.0          40.9          make, 307da55
ff_wcs      22.2          46.0          make, 307da55
=========== ============= ============= ===============

Both rows hold at every corner and crossing, against 15 and 40 dB. The
design before the notch and the trap rejected the image by 4.5 to 5.2 dB
and a 100 MHz tone by 25.2 to 30.2 dB. The half-IF spur (850 MHz) was
more than 100 dB down on that design and was not run again.

6.7 LO leakage
--------------

There is no trim. The table gives the LO line at the IF pins and at the
antenna port over fixed-seed mismatch samples at tt (``make mismatch``,
doc/runs/mismatch.txt, 100 samples, extracted), run on an earlier design
with the leak bench of that time at 10 ps steps. CI runs 10 of the same samples for
0.5 us at 20 ps steps, whose largest values on the present design are
-96.0 dBV and -81.3 dBm (CI run of commit 307da55).

======================================= ========= ========= =========
Figure, 100 samples at tt               Least     Median    Largest
======================================= ========= ========= =========
LO-to-IF feedthrough (dBV)              -130.0    -107.3    -94.7
LO leakage into the antenna port (dBm)  -112.8    -89.1     -76.7
======================================= ========= ========= =========

6.8 Stability
-------------

The reflex loop is broken at the IF return and measured by double
injection, differential in each static LO state and common mode with the
balun centre tap terminated and open. The margin is -20 log10 of the
largest loop gain magnitude from 1 MHz to 10 GHz, whatever its phase. Its
least margin at the locked corners is 27.1 dB at ff_cold (CI's run of
307da55), about 10 dB more than before the RF branch, because the reflex
loop runs through the mixer input as well. On the design before the RF
branch the worst case was common mode with the tap open, peaking near
316 MHz (``make sheet-plots``, doc/runs/sheet_plots.txt), and over 100
mismatch samples at tt the least margin was 15.1 dB (``make mismatch``).
Neither was run again, nor were the crossings.

.. image:: plots/reflex_loop_gain.png

With no antenna input, the largest line at the IF pins after a 1 ns kick is
-112.9 dBV or lower at the locked corners (CI's run of 307da55, extracted),
measured against the LO lines of the 100 ns before the kick. The design
before the RF branch gave -82.5 dBV or lower at every corner and crossing,
a 10 MHz common-mode line with the balun centre tap open.

6.9 Bias and start-up
---------------------

After a 50 us supply ramp, with en tied high, the supply current is
6.64 mA or more (ss_cold), and the start-up device's gate sits at 5.45 mV
or less, so it is off (``signoff sim signoff/nevrflx.toml startup`` at the
locked corners, commit e4c32ab, extracted). The bias cell holds its own
row on a +5 % supply step: the core current rings by 0.168 % or less
at the locked corners (``signoff run signoff/bias.toml``, extracted).

6.10 Power-down and wake-up
---------------------------

en is a CMOS input that drives two gates of an inverter pair inside the
bias cell and a keeper that holds an open en low. With en low the core, the start-up pull-up and every mirror are
off and vb_lna, vcas, vb_mix, vlo_cm and vb_buf are held at vss. The
follower gates stay tied to vdd through the LNA load, so the buffer is
switched off at its sinks only. The table gives the enable input.

================================ ===============================================
Parameter                        Value
================================ ===============================================
Threshold                        0.51 to 0.53 vdd over the corners and crossings
Input current                    about 7 uA at 0.3 vdd (keeper), off with en high
Fast start, en to fast falling   0.22 us (ff_hot_low) to 0.47 us (ss_cold)
================================ ===============================================

The threshold comes from a DC sweep of the bias schematic before the
keeper was added, the input current from the drop across the 200 ohm of
en_source with en held at 0.3 vdd (receiver with the extracted bias,
scratch runs not recorded in doc/runs), and the fast start from the conv
bench's fast_us at every corner and crossing (CI's signoff run and ``make
crossings``, extracted). The startup bench
applies three en pulses of 10 us after the supply ramp, with the LO held
and no tone, and the conv bench raises en at 10 ns with the LO and the
-50 dBm tone running. The wake-up time is the time from en rising after
which the conversion gain of every 100 ns window stays within 1 dB of the
last window. The table gives the rows of the project's own (CI's signoff
run, extracted).

================================== ========== ========== ==========
Row                                Limit      Worst      At
================================== ========== ========== ==========
Supply current, en low, tt         <= 1 uA    253 nA     tt
Supply current, en low             <= 10 uA   637 nA     ff_cold
Supply current after each restart  <= 2 %     0.016 %    ff_cold
Wake-up time                       <= 10 us   0.59 us    ss_cold
Fast start, en to fast falling     <= 0.5 us  0.47 us    ss_cold
LNA gates settled after a ramp     <= 10 us   6.31 us    ss_cold
================================== ========== ========== ==========

At the crossings the startup bench gives 3.27 to 4.66 uA at ff_hot_low and
3.42 to 6.03 uA at ff_hot_high with en low, the largest of all, against
10 uA (``make crossings``, extracted). The larger figure of each is the
interval with en held at 0.3 vdd, which adds the keeper's and the input
inverter's current. The bias core carries almost none of it since its
return is switched off with en low. The table gives the split of the supply
current with en at vss (scratch deck of the bias alone and the startup
bench, extracted bias of the power-down design before the fast-start
boost, whose copies are off with en low).

==================== ========== ============
Part                 tt         ff_hot_high
==================== ========== ============
Bias core (xr_core)  below 1 nA about 0.1 uA
Rest of the bias     19 nA      0.55 uA
Rest of the receiver 49 nA      2.61 uA
Total                68 nA      3.26 uA
==================== ========== ============

The rest of the receiver is the subthreshold leakage of the large LNA and
mixer devices at 85 C on the fast process.

6.11 Headroom
-------------

The headroom bench (measure/headroom.py) reads Vds - Vdsat of every signal
device and bias mirror output from the operating point of the receiver in
each static LO state and with the quad balanced, and prints the least as a
row of the project's own,
at least 50 mV. It finds the devices of the extracted cells by their nets,
and leaves out dummies, diodes and the switches on en, its inverse and
fast. The table gives the least margin and the device that sets it.

========== ============ ======================================
Corner     Least margin Device
========== ============ ======================================
tt         190 mV       LNA CS device
ss_hot     91 mV        Gilbert RF pair
ss_cold    75 mV        vcas mirror output in bias
ff_cold    177 mV       Gilbert quad
========== ============ ======================================

The figures come from CI's signoff run (extracted), with the quad balanced
as well as in both static states. At the crossings the least is 56 mV at
ss_bcs, 79 mV at ff_hot_low, 87 mV at ff_hot_high and 167 mV at ff_wcs
(``make crossings``, extracted). The fast-start copies of the replicas sit
behind open switches at the operating point and are left out.

6.12 IF spectrum
----------------

The plot shows the IF spectrum at tt for a -50 dBm tone at 900 MHz (``make``,
extracted). The skirt beside the IF line is the last of the LNA gate bias
settling after the LO starts, about 65 dB below the line.

.. image:: plots/conv_spectrum_tt.png

7 Model
=======

model/nevrflx.va is a continuous-time Verilog-A model of the whole front
end, compiled by OpenVAF (``make`` builds build/model/nevrflx.osdi) and
loaded by signoff into every run. It has the ports of ``nevrflx``, so the
same fixture drives it. It has no events. The LO switches the mixer through
tanh of the LO voltage, so the bench LO with real edges drives it.

The signal path follows the circuit. The antenna voltage and the returned IF
add at the LNA gate, where one cubic acts on their sum, so that the RF by IF
products of the shared device are there. The IF pass's output swing moves
the RF gain, and the IF output has a cubic of its own. The mixer has a cubic
on its input. Each path between the nodes is a gain times second-order
sections, fitted to the transistors' complex response over the band. The
RF pass also has a second-order high-pass ahead of its sections, which
holds the returned IF off the mixer's cubic as the RF branch's traps and
DC block do. White
noise of each pass is added at its input (the IF pass at its output).

7.1 Block runs and fit
----------------------

The model bench (model/bench.py, a command bench of signoff/nevrflx.toml)
runs these decks at the corner it is given, on the netlists that signoff
supplies (drawn cells extracted), and fits every parameter from them.

========================== ================================= =========================================
Deck                       Run                               Parameters
========================== ================================= =========================================
benches/model/balanced.sp  .ac and .noise, quad balanced     a_rf, RF and IF path sections, g_buf, noise
benches/model/static.sp    .noise, quad held static          mixer noise
benches/model/mixer.sp     tran, two currents into the       k_mix, k3_mix, g_ret
                           mixer input, LO running
benches/model/sweep.sp     .dc, differential gate sweep      k3
benches/model/lna.sp       tran, RF tone and two returned    kx, ko
                           IF tones, quad balanced
benches/selectivity.sp     tran, wanted pair, image and      transistor gain, supply current,
                           100 MHz antenna tone              selectivity rows
benches/model/tones.sp     tran, model and transistors       model gain, IIP3, transistor IIP3 at tt
========================== ================================= =========================================

The sections come from a Sanathanan-Koerner
least-squares fit of a rational function: order 2 for the gate to LNA IF
output, order 4 for the return to the gate (70 to 130 MHz), and order 2 or
4, whichever is the lowest that fits, for the gate to mixer input (860 to
940 MHz), each within 5 % of the transistors or the bench fails. The RF
pass's high-pass corner is the one of a scan up to 900 MHz that meets its
response from 60 to 140 MHz best, 40 to 49 dB below the RF band, and the
bench fails if the model is more than 10 dB off there (the corner came
out at 500 to 534 MHz). Benches share no results, so the bench runs the
selectivity deck on the transistors itself, and its wanted pair gives the
transistor gain.

7.2 Agreement
-------------

The model's conversion gain is taken with the selectivity deck's wanted
pair (893.3 and 913.3 MHz, -50 dBm each, interpolated to 100 MHz) and
compared with the same figure of the transistors at the same corner. The
figures come from CI's run of 307da55.

=========== ============ ================ ========
Corner      Model (dB)   Transistors (dB) Error
=========== ============ ================ ========
tt          32.44        32.05            0.39
ss_hot      32.84        32.06            0.78
ss_cold     30.86        30.19            0.67
ff_cold     31.16        30.64            0.51
=========== ============ ================ ========

The model was not run at the crossings on the present design.

8 Layout
========

layout/core.py draws lna_core, gilbert and bias with the kit's PCells, run
inside KLayout, one module a cell, with wires at explicit coordinates
(``make gds``). Each cell is clean in the kit's DRC and matches its
schematic in LVS in its own configuration (signoff/lna_core.toml,
signoff/gilbert.toml, signoff/bias.toml), which also simulates Magic's
extraction against one row of that cell. Every receiver figure above uses
the same extraction with the fingers of each device folded together
(layout/fold.py).

========= ================= ========= ====================================================
Cell      Size              Area      Matching
========= ================= ========= ====================================================
lna_core  133.0 x 31.6 um   4,203 um2 halves mirrored about the centre line, each CS device
                                      in two rows of 120 fingers under its cascode row,
                                      ptap mesh around every row
gilbert   31.9 x 36.7 um    1,170 um2 quad as a two-row common centroid of 4-finger units,
                                      RF pair interleaved, dummies at both ends of every
                                      row, LO tracks across the full width, ptap ring,
                                      Metal4 vss path
bias      319.1 x 80.5 um   25,694    PMOS mirror units in one row in a shared NWell with
                            um2       dummies, each NMOS replica under its mirror output,
                                      power-down switches, enable and timer logic and the
                                      vlo_cm load in a block beside the row, rppd and
                                      cap_cmim in the cell, ptap strips
========= ================= ========= ====================================================

The cells' own rows, worst over the four locked corners, are below
(``signoff run`` of each cell's configuration, extracted). Both cell
benches run the cell inside the receiver, biased by the bias cell and
loaded by its next stage. The gilbert row is missed and stands in
signoff/pending with its three attempts (doc/notes/gilbert-gain-attempts.md).

========= ============================================ ========== ========= ========
Cell      Row                                          Limit      Worst     At
========= ============================================ ========== ========= ========
lna_core  gm of one half at the receiver's bias        >= 42 mS   42.4 mS   ss_cold
gilbert   static-state gain, loaded by if_return       >= 12 dB   2.89 dB   ss_cold, unmet
bias      ringing after a +5 % supply step             <= 10 %    0.168 %   ss_hot
========= ============================================ ========== ========= ========

layout/rules.py measures three of the kit's rules apart from its deck, in
``make test``. The largest distance from N+ outside an NWell to a substrate
tie is 8.60 um (bias) against 20 um (LU.b), and the least space beside a wide line
passes every wide-metal rule. The current density comes from a resistive
solve of each port net's drawn metal and cuts, fed with the currents of a
transient of the receiver that the script runs itself at every corner and
crossing with the LO held in each state. Each device's current enters its
strips in proportion to their length, and each port's current leaves at a
landing, a square as wide as the pin at one end of its long side. Both ends
are solved and the worse is judged. The limits are the kit's average DC
current densities from its technology LEF: 1 mA/um on Metal1, 2 mA/um on
Metal2 to Metal5, 0.4 mA per cut on Via1 to Via4. The table gives the least
margin of each cell (``make rules``, currents from the schematic of the
receiver, metal of the drawn cells).

========= ======================================= ============ ============ ======
Cell      Worst cross-section                     Density      Limit        Margin
========= ======================================= ============ ============ ======
lna_core  out_p, Metal3, 3.0 um, ff_hot_high      1.21 mA/um   2 mA/um      40 %
gilbert   cs_n, Metal1, 0.16 um, ff_hot_high      0.75 mA/um   1 mA/um      25 %
bias      vlo_cm, Metal1, 0.8 um, ff_hot_high     0.96 mA/um   1 mA/um      4 %
========= ======================================= ============ ============ ======

Every junction of gilbert and bias has two cuts or more, and every junction
of lna_core five or more (``make rules``, drawn cells).

.. image:: plots/layout_core.png

9 Verification
==============

CI runs ``make test`` through .ci/run: the pytest tests of the measurement,
fit and budget code, the rule measurement, and ``signoff run`` on every
configuration in signoff/. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Four faults are planted in copies of the project and must each be caught.

======================= ============================================== ===========================
Fault                   Slip                                           Must fail
======================= ============================================== ===========================
startup_never_off       start-up sense device's gate on vss, schematic bias_startup
                        and drawing
startup_pull_up_ungated start-up pull-up's gate on vss, not on the     powerdown_current_typical
                        inverted enable, schematic and drawing
quad_gate_wrong_lo      quad device q3's gate on lo_n in the drawing   LVS of gilbert
rf_tank_load_open       900 MHz tank load resistors ten times too long iip3_linearity_typical
======================= ============================================== ===========================

With rf_tank_load_open the model's IIP3 at tt falls from -18.5 dBm to
-24.8 dBm (the model bench's runs on a patched copy, with the fit of
commit 307da55). Since the RF branch gives the mixer less RF, the iip3 row
at tt (-28 dBm) no longer catches it (doc/notes/rf-tank-fault-after-divider.md),
so the fault is judged by iip3_linearity_typical, the stretch intercept at
tt alone, and signoff reruns one model bench for it. All four faults were
caught in the CI run of commit 307da55.

The stretch IIP3 of -22 dBm is met by the model at tt, ss_cold and
ff_cold and missed at ss_hot (-22.5 dBm). It stands in signoff/pending
with that figure.
