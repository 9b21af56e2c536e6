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
centre tap returns through 25 ohm. The IF load is 1 kohm in parallel with
1 pF, differential. Gain is taken from the available source voltage, half
the EMF, to the differential IF voltage across the load.

4 External coils
================

Every coil is an external part, modelled as L with a series R that gives
Q = 10 at its design frequency f0 (circuits/coil.spice). The differential
ones are fitted once per half.

========================= ============ ======= ======= =====
Coil                      Block        L       f0      Count
========================= ============ ======= ======= =====
input trap                diplexer_in  200 nH  100 MHz 2
gate                      diplexer_in  26 nH   900 MHz 2
IF branch                 diplexer_in  800 nH  100 MHz 2
degeneration              lna          1.5 nH  900 MHz 2
common-mode degeneration  lna          15 nH   200 MHz 1
900 MHz tank              diplexer_out 7.5 nH  900 MHz 2
100 MHz tank              diplexer_out 190 nH  100 MHz 2
output trap               diplexer_out 150 nH  100 MHz 2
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
last window of a 5 us run at tt and ss_cold. The table gives the result,
from runs at 10 ps steps before conv moved to 20 ps.

========== ============ ============ =========== ==================
Corner     Gain, 0.9 us Gain, 5 us   Difference  LNA gates, 0.9 us
========== ============ ============ =========== ==================
tt         40.96 dB     41.03 dB     -0.073 dB   0.23 and 0.59 mV low
ss_cold    37.24 dB     37.45 dB     -0.213 dB   1.09 and 0.80 mV low
========== ============ ============ =========== ==================

At ss_cold the 0.9 us record reads 0.21 dB low, against the 0.1 dB that
make settle allows, and one LNA gate at tt is 0.09 mV outside its 0.5 mV.
With its switch closed the LNA gate island sits about 1 mV below vb_lna,
and after fast falls it creeps back through 52 kohm with 1.3 us, whose
tail the short record does not wait for. The cause of the offset was not
found (doc/notes/fast-start-half-microsecond.md), and the miss is listed
in signoff/pending. Every conversion gain of this datasheet is therefore
up to 0.21 dB below its settled value.


6.1 Against the specification
-----------------------------

Each binding row of the specification is met at the four locked corners.
The transistor figures come from CI's ``signoff run signoff/nevrflx.toml``
with the drawn cells extracted. The model figures come from the model bench
of the same run (section 7).

========================================== ============ ========== ========= ==========
Row                                        Limit        Worst      At        Source
========================================== ============ ========== ========= ==========
Conversion gain at tt                      >= 28 dB     40.9 dB    tt        extracted
Conversion gain                            >= 28 dB     37.2 dB    ss_cold   extracted
Supply power at tt                         <= 14 mW     11.4 mW    tt        extracted
LNA noise figure at 900 MHz                <= 4.0 dB    2.04 dB    ss_hot    extracted
S11, 880 to 920 MHz                        <= -8 dB     -11.4 dB   ss_hot    extracted
Reflex loop gain margin                    >= 10 dB     15.7 dB    ff_cold   extracted
Largest idle line at the IF pins           <= -50 dBV   -82.7 dBV  ff_cold   extracted
Supply current after a 50 us ramp          >= 5 mA      6.64 mA    ss_cold   extracted
Model gain against the transistors         <= 1.5 dB    0.35 dB    ff_cold   model and extracted
IIP3, tones at 895 and 905 MHz             >= -28 dBm   -26.2 dBm  ff_cold   model
Cascaded noise figure (stretch, estimate)  <= 6 dB      4.15 dB    ss_hot    budget
IIP3 (stretch)                             >= -22 dBm   -26.2 dBm  ff_cold   model, unmet
========================================== ============ ========== ========= ==========

These figures come from a whole run of .ci/run in a fresh clone of
commit c93618d, in which conv, idle and leak run with steps of at most
20 ps (trtol=20) and the model's LNA block run starts from the operating
point (doc/notes/ci-time-records.md). The idle line
includes the LO-harmonic bins, measured against the 100 ns before the kick,
and the open balun tap. Its largest line is a 10 MHz common-mode line with
the tap open.

6.2 At every corner and crossing
--------------------------------

The table gives each figure at the locked corners and at the crossings of
the present design. Locked corners come from the same CI run as section
6.1 and crossings from ``make crossings`` (doc/runs/crossings.txt), both
on the extracted core. The crossings were run before conv, idle and leak
moved to 20 ps steps (commit 79cbe22), which took up to 0.08 dB off the
conversion gain at the locked corners. The model at ff_hot_high comes from ``make
build/model/runs/ff_hot_high.txt`` (doc/runs/model_corners.txt). Supply
power is a row at tt alone, so CI prints it only there. The supply current
with en low is the largest of the three low intervals, one of which holds
en at 0.3 vdd. P1dB, selectivity and LO leakage over 100 samples
(sections 6.5 to 6.7) were not run again on the present design.

================================ =========== =========== =========== =========== =========== =========== =========== ===========
Figure                           tt          ss_hot      ss_cold     ff_cold     ff_hot_low  ff_hot_high ss_bcs      ff_wcs
================================ =========== =========== =========== =========== =========== =========== =========== ===========
Conversion gain (dB)             40.92       39.08       37.17       42.20       42.90       44.13       40.65       38.99
Supply power (mW)                11.39       -           -           -           14.84       17.42       9.36        9.84
LNA noise figure (dB)            1.77        2.04        1.59        1.53        1.98        1.97        1.54        1.58
S11, worst 880-920 MHz (dB)      -12.11      -11.35      -12.75      -13.13      -11.76      -11.46      -11.46      -14.74
Loop gain margin (dB)            16.83       17.29       18.63       15.67       15.38       14.72       16.63       17.52
Largest idle line (dBV)          -83.8       -85.6       -85.5       -82.7       -83.1       -82.7       -82.5       -85.5
Current after start-up (mA)      9.56        9.67        6.64        9.80        13.18       13.94       8.37        7.85
Least Vds - Vdsat (mV)           190         91          75          177         79          87          56          167
Fast start, en to fast (us)      0.31        0.35        0.47        0.28        0.22        0.22        0.32        0.42
Wake-up (us)                     0.49        0.49        0.59        0.39        0.39        0.39        0.49        0.59
Gate settling after ramp (us)    3.49        5.97        6.31        1.65        0.00        2.03        3.40        3.41
Supply current, en low (nA)      253         216         15          637         4662        6027        8           644
Restart current change (%)       0.0049      0.0017      0.0007      0.0162      0.0220      0.0362      0.0003      0.0200
IIP3, model (dBm)                -24.5       -24.9       -24.7       -26.2       -           -26.3       -           -
Model gain error (dB)            0.08        0.24        0.17        0.35        -           0.32        -           -
================================ =========== =========== =========== =========== =========== =========== =========== ===========

The supply power exceeds 14 mW at ff_hot_low (14.8 mW) and ff_hot_high
(17.4 mW). The specification limits supply power at typical only, where it
is 11.4 mW.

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
which the mixer converts like the wanted band. The table gives the shares of
the noise factor above 1 at tt (model bench, ``make model``).

================================= ========= ==================================
Share of F - 1 at tt              Value     From
================================= ========= ==================================
RF pass (LNA, diplexers, bias)    0.515     .noise at the mixer input, 900 MHz
Image band                        0.487     source and RF pass at 700 MHz
Mixer                             0.224     .noise at the mixer output, quad static
IF pass (return, LNA, buffer)     0.075     .noise at the IF pins, 100 MHz
Cascaded noise figure             3.62 dB
================================= ========= ==================================

The image band is only 5 dB below the wanted band at the mixer input
(section 6.6), so it adds nearly as much as the RF pass itself.

6.4 Input match
---------------

S11 is the reflection at the 100 ohm antenna port with the quad balanced,
worst over 880 to 920 MHz. Its worst value is -11.4 dB at ss_hot and ss_bcs.
The match is best near 950 MHz at tt (plot in section 6.3).

6.5 Linearity
-------------

The row's IIP3 comes from the Verilog-A model with two tones at 895 and
905 MHz, -55 dBm each, and the IM3 line taken is the larger of 85 and
115 MHz. A second run at -65 dBm checks the slopes (fundamental 1, IM3 3,
within 0.1 and 0.5). At tt the model bench also runs the transistors with
two tones of -45 dBm each and compares their intercept with the model's at
the same level.

====================================== ========= =================================
IIP3 at tt                             Value     Source
====================================== ========= =================================
Model, -55 dBm tones                   -26.1 dBm model bench
Model, -45 dBm tones                   -25.9 dBm model bench
Transistors, -45 dBm tones             -26.1 dBm model bench, extracted
Difference (goal at most 3 dB)         0.24 dB
Budget, all terms in phase             -26.7 dBm model/budget.py
====================================== ========= =================================

.. image:: plots/two_tone_tt.png

The budget splits the intercept into terms (``make model``, tt). Each figure
is the intercept that the term would give alone. The shared LNA's IF output
swing, which moves the RF gain, sets the intercept, ahead of the mixer and
the IF output's own cubic. The LNA's gate cubic, including the RF by IF
products at the gate, lies far above them at this bias
(doc/notes/lna-if-swing-cross-modulation.md).

======================================== ==========
Term at tt                               IIP3 alone
======================================== ==========
RF gain moved by the IF output swing     -24.3 dBm
Mixer's own cubic                        -19.4 dBm
IF output cubic                          -19.1 dBm
Gate cubic, RF by IF by IF               -11.8 dBm
Gate cubic, IF pass                      -8.8 dBm
Gate cubic, RF by RF by IF               0.7 dBm
Gate cubic, RF pass                      3.7 dBm
======================================== ==========

Input P1dB is the available input power at which the conversion gain of the
conv bench has fallen 1 dB below its value at -50 dBm (``make p1db``,
doc/runs/p1db.txt, extracted).

6.6 Selectivity
---------------

The table gives the gain from the antenna to the 100 MHz IF line for a tone
at the image (700 MHz), at the IF itself (100 MHz) and at the half-IF spur
(850 MHz, 2 x 850 - 2 x 800), each against the wanted 900 MHz gain of the
same corner, at -50 dBm (``make selectivity``, doc/runs/selectivity.txt,
extracted). A negative number is rejection.

=========== ======= ======= ======= ===========
Corner      900 MHz 700 MHz 100 MHz 850 MHz [3]
=========== ======= ======= ======= ===========
tt          40.68   -5.18   -30.21  -104.0
ss_hot      39.71   -4.54   -27.77  -104.7
ss_cold     36.29   -4.55   -25.19  -104.8
ff_cold     41.30   -5.01   -26.30  -105.2
ff_hot_low  43.27   -4.99   -28.17  -107.5
ss_bcs      40.30   -5.10   -25.45  -106.0
ff_wcs      37.41   -4.57   -26.17  -104.3
=========== ======= ======= ======= ===========

[3] The half-IF line is more than 100 dB down and has not settled in the
1.6 us run (its last two windows differ by more than 0.1 dB), so it is an
estimate.

The front end has almost no image rejection, since the image reaches the
mixer through the same gate and 900 MHz tanks. An image-reject filter ahead
of the antenna port is the user's.

6.7 LO leakage
--------------

There is no trim. The table gives the LO line at the IF pins and at the
antenna port over fixed-seed mismatch samples at tt (``make mismatch``,
doc/runs/mismatch.txt, 100 samples, extracted), run on an earlier design
with the leak bench of that time at 10 ps steps. CI runs 10 of the same samples for
0.5 us at 20 ps steps, whose largest values on the present design are
-101.3 dBV and -84.0 dBm (CI run of commit c93618d).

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
worst case is common mode with the tap open, which peaks near 316 MHz
(``make sheet-plots``, doc/runs/sheet_plots.txt). The differential margins
are 22.1 dB or more at every corner and crossing. Over 100 mismatch samples
at tt the least margin is 15.1 dB (``make mismatch``).

.. image:: plots/reflex_loop_gain.png

With no antenna input, the largest line at the IF pins after a 1 ns kick is
-82.5 dBV or lower at every corner and crossing (``make crossings`` and
CI's signoff run, extracted). It is a 10 MHz common-mode line with the
balun centre tap open, and it is measured against the LO lines of the
100 ns before the kick.

6.9 Bias and start-up
---------------------

After a 50 us supply ramp, with en tied high, the supply current is
7.19 mA or more at every locked corner, and the start-up device's gate
sits at 5.4 mV or less, so it is off. The bias cell holds its own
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
sections, fitted to the transistors' complex response over the band. White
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
benches/conv.sp            the conv bench itself             transistor gain, supply current
benches/model/tones.sp     tran, model and transistors       model gain, IIP3, transistor IIP3 at tt
========================== ================================= =========================================

The sections come from a Sanathanan-Koerner
least-squares fit of a rational function: order 2 for the gate to mixer
input (860 to 940 MHz) and gate to LNA IF output, order 4 for the return to
the gate (70 to 130 MHz), each within 5 % of the transistors or the bench
fails. Benches share no results, so the bench runs the transistor conv
itself.

7.2 Agreement
-------------

The model's conversion gain on the conv stimulus is compared with the
transistor conv at the same corner, and the bench prints the absolute error
(``make model-corners``, doc/runs/model_corners.txt).

=========== ============ ================ ========
Corner      Model (dB)   Transistors (dB) Error
=========== ============ ================ ========
tt          40.88        40.68            0.19
ss_hot      40.06        39.71            0.35
ss_cold     36.70        36.29            0.42
ff_cold     41.19        41.30            0.11
ff_hot_low  43.16        43.27            0.12
ss_bcs      40.19        40.30            0.12
ff_wcs      37.84        37.41            0.43
=========== ============ ================ ========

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
rf_tank_load_open       900 MHz tank load resistors ten times too long iip3_typical
======================= ============================================== ===========================

With rf_tank_load_open the RF pass gains 6.8 dB at ff_cold and the
model's IIP3 falls to -34.6 dBm there (a run of the model bench on a
patched copy of the power-down design). The fault is judged by iip3_typical,
the iip3 row at tt alone, so that signoff reruns one model bench for it;
it was caught in the CI run of commit 79cbe22.

The stretch IIP3 of -22 dBm is not met at any corner and stands in
signoff/pending with its best figure.
