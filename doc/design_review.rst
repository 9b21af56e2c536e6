=====================================
nevrflx design review findings
=====================================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation.
Each finding below is kept with its failing case, its severity, the fix
that the architecture now carries and the run that covers it. Results name
the run that made them. "Extracted" means the receiver with lna_core,
gilbert and bias simulated from their extracted netlists (capacitance only,
fingers folded) and the other leaf blocks as schematics. CI's signoff run is
`signoff run signoff/nevrflx.toml` at the four locked corners, and the
crossings run is `make crossings` (doc/runs/crossings.txt).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - DR1
     - The RF branch of diplexer_in is about 130 ohm at 100 MHz, so the
       returned IF divides into the antenna port and the chain loses 7 to
       11 dB.
     - serious
     - Parallel 100 MHz trap in series with a large DC block in the RF
       branch.
     - diplexer_in_z bench (branch impedances), s11 and conv. ``make dr1`` (doc/runs/diplexer_in_z.txt, schematic of diplexer_in) and the crossings run: RF branch 697 ohm or more at 100 MHz, IF branch 4.46 kohm or more at 900 MHz, and an IF branch level change of -0.47 to +0.62 dB at 100 MHz, at the four corners and the crossings. s11 -11.4 dB and conv_gain 36.3 dB at their worst corners (CI's signoff run, extracted). The branch bench is not run by CI, since no row uses it.
   * - DR2
     - if_return and the IF coil pass DC, so the mixer outputs pull the
       LNA gates far above one Vgs and each half draws 12 mA or more.
     - serious
     - The IF branch blocks DC with a series cap_cmim; the gates are biased
       only from vb_lna through at least 40 kohm.
     - supply_power row and the LNA gate voltage printed by conv.
       The gates sit at 0.36 to 0.51 V over the four corners and the crossings, as conv prints them; supply_power 10.8 mW at tt (CI's signoff run and the crossings run, extracted).
   * - DR3
     - The loop budget used the conversion gain; held static, the quad is a
       gm R amplifier 3.9 dB higher, and the 900 MHz return path reaches a
       gain margin of 7.4 dB at ff_cold.
     - serious
     - Loop budgeted with the static gain; 45 dB of 100 MHz rejection in
       diplexer_out's RF branch; IF branch at least 4 kohm at 900 MHz;
       two poles in if_return.
     - loop bench, differential injection in each static LO state, at every
       corner. Differential margin 23.9 dB or more in both LO states at every corner, the least at ff_cold (CI's signoff run, extracted), and 22.1 dB at ff_hot_low (crossings run).
   * - DR4
     - The halves have no tail and the quad passes common mode in every
       LO state, so a common-mode loop around the return is never chopped.
     - serious
     - if_return capacitors to vss; common-mode injection with the balun
       centre tap terminated and open; common-mode lines in the idle bench.
     - loop bench (common-mode cases) and idle bench. Common mode with the tap terminated: 29.4 dB or more. Tap open: 15.7 dB at ff_cold, the worst of all cases, after the shared common-mode degeneration coil and the antenna common-mode termination (RV2). Idle lines -120.9 dBV or lower, differential and common mode (CI's signoff run, extracted); -120.2 dBV or lower at the crossings.
   * - DR5
     - A symmetric, noiseless idle transient cannot grow an oscillation to a
       visible level in 400 ns.
     - serious
     - A 1 ns kick at 20 ns, differential from the antenna source and
       common mode at the centre tap; largest line of either kind in the
       last 100 ns.
     - idle bench, no_oscillation row. Largest line -120.9 dBV at ff_cold against -50 dBV (CI's signoff run, extracted).
   * - DR6
     - With the quad held static, the trap's returned admittance flips sign
       with the LO state, so S11 reads anywhere from -19.3 to -6.9 dB.
     - serious
     - nf and s11 run with the quad balanced (LO source AC-coupled and
       silent).
     - nf and s11 benches. lna_nf 2.08 dB and s11 -11.4 dB at their worst corners, with the quad balanced (CI's signoff run, extracted).
   * - DR7
     - Separate cubic terms per pass miss the RF by IF products of the
       shared LNA and read the IIP3 about 3 dB high.
     - serious
     - One cubic on the LNA's summed gate voltage in the model, cross
       products in the budget, a transistor two-tone compared with the
       model at tt.
     - model bench (model/bench.py) and the iip3 and model_agreement rows.
       The model holds one cubic on the LNA's summed gate voltage and the
       budget counts the RF by IF terms. At tt the transistor two-tone gives
       -26.1 dBm and the model -25.9 dBm at the same -45 dBm tones, a
       difference of 0.24 dB against the goal of 3 dB (``make model``,
       extracted). The gate cubic alone was 7.5 dB optimistic, which RV4
       covers.
   * - DR8
     - At L = 0.13 um and 0.12 V of overdrive, Cgs is about 0.3 pF, so the
       gate coil would be 116 nH and NF about 9.9 dB.
     - serious
     - Cgs near 1.3 pF per half in moderate inversion; the IIP3 need is an
       intercept voltage of at least 150 mV per side at the gate.
     - nf bench (lna_nf row) and the lna_gm3 DC sweep (make gm3).
       The LNA device is 1200 um at L = 0.13 um. Its extracted gate needs a 26 nH gate coil; lna_nf 2.08 dB at the worst corner (CI's signoff run, extracted); ``make gm3`` at tt gives 46.9 mS and 283 mV per side (doc/runs/lna_gm3_tt.txt, schematic). At ss_cold the model bench gives an IIP3 of -25.8 dBm (``make model-corners``, extracted), against the -28 dBm limit.
   * - DR9
     - 20 dB at IF needs about 600 ohm, which at loaded Q 5 is about 190 nH
       and 13 pF.
     - serious
     - Coils are external lumped parts listed in the README; a shunt
       rppd holds the IF tank's loaded Q.
     - conv_gain at every corner and the README's coil table. Worst
       conv_gain 36.3 dB at ss_cold (CI's signoff run, extracted).
   * - DR10
     - A signed model error of -3 dB passes a bare max of 1.5 dB.
     - minor
     - The model bench prints the absolute error.
     - model bench, model_agreement row. gain_error_db is abs(model - transistors); 0.11 to 0.42 dB at the four corners and 0.43 dB or less at the crossings (``make model-corners``, extracted).
   * - DR11
     - The constant-gm bias lowers the LNA overdrive to about 0.7 times at
       ss_cold.
     - minor
     - The IIP3 budget is held at ss_cold.
     - model bench at every corner (iip3 row). The LNA cubic from the DC sweep at ss_cold is 0.26 1/V^2 against 0.42 at tt, and the model IIP3 is -25.8 dBm at ss_cold and -26.9 dBm at its worst corner, ff_cold (``make model-corners``, extracted).
   * - DR12
     - A start-up circuit that never turns off still passes bias_startup.
     - minor
     - The startup bench prints the start-up device's current once settled.
     - startup bench, startup_gate_mv figure. The start-up device's gate (the sense net) sits at 5.45 mV or less at the four corners (signoff sim startup on commit e4c32ab, extracted) and 6.5 mV or less at the crossings; the bench prints the supply current only while that gate is below 150 mV. The planted fault startup_never_off (sense device gate on vss, in the schematic and the drawing) is caught by the faults check of CI's signoff run. With the fault the gate stays at 1.13 to 1.26 V and idd_ma is not printed at any of the four corners.

2 Review of the first circuit
=============================

The first landed receiver was read as netlists and waveforms and its benches
were re-run. The findings and their covering runs are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - RV1
     - At tt the 100 MHz line was 107.7, 112.9 and 114.6 mV in the windows
       from 100, 200 and 300 ns, so conv read a tone that was still
       settling.
     - minor
     - The LNA gate bias settles with about 1.3 us after the LO starts
       (doc/notes). conv prints the gain of the window before the last
       (gain_prev_db) and the difference (settling_db). It now runs for
       0.9 us after a fast start of the gate islands (PD9).
     - conv bench. settling_db 0.025 to 0.032 dB at the four corners
       with 1.6 us records (CI's signoff run, extracted) and 0.020 to
       0.034 dB at the crossings. The 0.9 us record against a 5 us one is
       in section 5 (PD9, ``make settle``).
   * - RV2
     - The common-mode loop with the centre tap open had the least margin,
       12.4 dB at ss_hot on the schematic. The extracted core without the
       fix below gave 9.1 dB there (scratch run of the loop deck, gate coil
       20 nH).
     - serious
     - The antenna common mode is terminated by 0.5 pF from each pin to a
       shared node and 199 ohm of rppd to vss, which the differential signal
       does not see, and the gate coil is retuned to 26 nH for the extracted
       gate (doc/notes).
     - loop bench. Worst margin 15.7 dB at ff_cold (CI's signoff run,
       extracted) and 14.5 dB at ff_hot_low (crossings run), against the
       13 dB aimed for. Before and after, the noise figure went from 1.75 to
       1.81 dB at tt and from 1.99 to 2.08 dB at worst, and the conversion
       gain from 38.2 to 40.7 dB at tt and from 33.8 to 36.3 dB at worst
       (first circuit on the schematic against this one extracted). On the
       extracted core the termination alone costs about 0.05 dB of noise
       figure at equal S11 (scratch sweep of the nf and s11 decks, tt).
   * - RV3
     - The constant-gm bias is a feedback loop, and the start-up run shows
       that it starts, not that it settles without ringing.
     - minor
     - signoff/bias.toml holds the bias to a row of its own on a +5 % supply
       step with the receiver's loads.
     - bias_step bench, bias_settling row (at most 10 %). 0.009 % or less
       at the four corners (``signoff run signoff/bias.toml``, extracted)
       and 0.034 % or less at the crossings. The core current settles to
       1 % within 15 ns.
   * - RV4
     - The model's LNA cubic, fitted from a DC sweep of the gate voltage,
       gave an IIP3 7.5 dB above the transistor two-tone at tt. The IF
       swing at the shared drain moves the RF gain, which no gate cubic
       holds.
     - serious
     - The model adds the RF gain's dependence on the IF output swing and a
       cubic on the IF output, both fitted from a block run of the shared
       LNA with an RF tone and two returned IF tones; the budget counts
       them (doc/notes).
     - model bench with its goal of the project's own: transistor and
       model two-tone intercepts at tt differ by 0.24 dB (at most 3 dB).
       The term of the IF swing sets the budget's IIP3 at every corner.

3 Review of the drawn core and the model
========================================

The receiver with lna_core, gilbert and bias drawn, and its Verilog-A
model, were read as netlists, GDS and waveforms, and parts were re-run.
The power-down design (section 4, DB3) carries the repairs of RV5 to RV8
and RV13 to RV17. The model findings RV9 to RV12, RV18 and RV19 were taken up with the
linearity and selectivity work (section 4). RV19 is repaired. RV10, RV12
and RV18 are repaired in part, and RV9 and RV11 stand open in
signoff/pending, with the refit that was tried and not adopted in
doc/notes/model-refit-trial.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - RV5
     - With the LO held, q1 had Vds - Vdsat of -0.010 V at ss_hot and
       -0.135 V at ff_hot_low, because vlo_cm rose with the bias current
       while the mixer output fell with it.
     - serious
     - vlo_cm hangs from vdd through an rppd copy of the mixer load that
       carries a replica of the RF current, so it falls with the load drop
       and with the supply (doc/notes/wake-up-lo-pins.md).
     - headroom bench and row (at least 50 mV). Least 74 mV at ss_cold (vcas mirror output), 121 mV at ss_hot (RF pair), 190 and 192 mV at tt and ff_cold (CI's signoff run, extracted). The quad keeps 259 mV or more at every corner and crossing (schematic, scratch operating points).
   * - RV6
     - The cell rows ran at a bias that the receiver never gives (2.5 mA
       forced in lna_core_gm, ideal sources and drive in gilbert_gain).
     - serious
     - Both cell benches run the cell inside the receiver, biased by the
       bias cell at the corner and loaded by their next stages
       (doc/notes/lna-core-gm-in-receiver.md, doc/notes/gilbert-gain-loaded.md).
     - lna_core and gilbert benches. lna_core_gm, first 40.56 mS at ss_cold and 40.37 mS at ff_wcs, is 42.41 mS at ss_cold after the LNA replica was raised to 27 units (three attempts, doc/notes/lna-core-gm-attempts.md; CI's signoff run of lna_core, extracted). gilbert_gain loaded by if_return is 2.89 to 7.62 dB against 12 dB and stands in signoff/pending after three attempts (doc/notes/gilbert-gain-attempts.md).
   * - RV7
     - The gilbert IF straps carried 1.8 to 2.8 mA/um of Metal3 against
       2 mA/um, the whole RF pair current left through a 0.8 um Metal1
       patch, and signal gates had single cuts.
     - serious
     - Wider IF and source straps, a Metal4 vss path and pin, two cuts or
       more at every junction and gate contact (doc/notes/gilbert-current-density.md).
       layout/rules.py measures the current density of every port net of
       each drawn cell at simulated currents.
     - ``make rules`` in CI (drawn cells, currents of a receiver transient at every corner and crossing), with device current spread by length and each port's current leaving at a landing at either end of its pin (note "Current density by length and at the landings"). Least margin 25 % in gilbert (cs_n, a 0.16 um Metal1 strip, 0.75 mA/um at ff_hot_high), 40 % in lna_core (out_p Metal3, 1.21 mA/um) and 4 % in bias (the xr_lo heads, Metal1, 0.96 mA/um). The first gilbert drawing had 2.94 mA/um on its IF straps. No junction in any drawn cell has a single cut.
   * - RV8
     - After 1.6 us the LNA gate island was 2.4 mV short and about 0.4 dB
       of gain was still to come, which adjacent windows cannot show.
     - serious
     - A fast start in the bias: for about 0.5 to 1.2 us after en rises,
       switches short the LNA and mixer gate bias resistors
       (doc/notes/wake-up-lo-pins.md, doc/notes/benches-after-fast-start.md).
     - conv prints gate_drift_mv in every run, and ``make settle``
       (doc/runs/settle.txt) compares conv with a 5 us run at tt and
       ss_cold. The 1.6 us gain is within 0.011 dB (tt) and 0.051 dB (ss_cold) of the 5 us run, and both LNA gates within 0.22 mV (extracted, before the last wiring change of bias, which moved no device).
   * - RV9
     - The model's IF tilt is reversed, so its worst IM3 side is not the
       transistors'.
     - serious
     - Not repaired. A refit with the mixer's load response in the return
       path moved the model's gain by 3 dB for a cause not found, so the
       mixer conversion stays flat at IF (doc/notes/model-refit-trial.md).
       The model bench prints each IM3 side against the transistors.
     - iip3_side_model_vs_transistors (printed, tt), 2.0 dB on the 85 MHz
       side in CI's run of 307da55, where the worse lines agree within
       0.31 dB. Open in signoff/pending.
   * - RV10
     - The model's out-of-band paths are free, so it rejects a 100 MHz
       antenna tone by 12.4 dB where the transistors give 30.2 dB.
     - serious
     - In part. The RF pass is fitted at IF as well, behind a high-pass
       whose corner (about 0.5 GHz) meets the transistors' IF response,
       40 to 49 dB below the RF band, within 10 dB. Without it the returned IF reached the model's mixer
       cubic at the full RF gain, and the model read 9 dB below the
       transistors at ss_hot. The antenna path and the IF path at 900 MHz
       are not fitted.
     - model bench at every corner (gain error and IIP3 rows) and
       tests/test_fit.py (two-band fit, known corner). The selectivity rows
       are taken on the transistors. Open in part in signoff/pending.
   * - RV11
     - The model folds back and diverges in compression.
     - serious
     - Not repaired. Bounded forms were tried with the refit and not
       adopted.
     - None yet (signoff/pending).
   * - RV12
     - 11 of 15 single-line changes to the measurement and fit survived
       every test.
     - serious
     - In part. Known-answer tests of the section and two-band fits, IM3
       and fundamental slope refusals at a tolerance of 0.1, per-side picks
       in both orders, a clean ngspice log that the failure pattern must
       not match, and the wanted-pair gain on a synthetic record.
     - tests/test_fit.py, tests/test_twotone.py, tests/test_runs.py in
       ``make test``. No test runs the compiled model against the budget
       yet (signoff/pending).
   * - RV13
     - ff at 1.26 V and 85 C with bcs passives was never run.
     - minor
     - ff_hot_high joins benches/crossings.toml, ``make crossings`` and
       every make sweep's corner list.
     - ``make crossings`` (doc/runs/crossings.txt). The density measurement of ``make rules`` runs there too, and its worst current is at ff_hot_high for every cell.
   * - RV14
     - idle never opened the balun tap and left out every LO-harmonic bin.
     - minor
     - idle runs four receivers in one deck: tap terminated and open, each
       with and without the kick. An LO-harmonic bin counts as the vector
       difference from the run without the kick.
     - idle bench, no_oscillation row. Largest line -82.4 dBV at ff_cold against -50 dBV, a 10 MHz common-mode line with the tap open (CI's signoff run, extracted).
   * - RV15
     - The quad's LO-to-IF feedthrough was read at the IF pins only.
     - minor
     - leak also prints lo_mif_dbv at the mixer output.
     - leak bench, 10 fixed-seed samples at tt in CI. lo_mif_dbv -72.3 to -49.9 dBV at the mixer output, and lo_if_dbv -113.6 to -95.3 dBV at the IF pins (CI's signoff run, extracted).
   * - RV16
     - xmp_cas was in triode at ss_cold (-0.050 V) and ss_hot, and xmp_lo
       had 37 mV at ss_hot.
     - minor
     - vcas from low-density replicas and a wide PMOS source of its own
       (doc/notes/vcas-headroom.md); the vlo_cm branch is new (RV5).
     - headroom bench, which covers the bias mirror outputs. The vcas mirror output sets the least margin, 74 mV at ss_cold (CI's signoff run, extracted).
   * - RV17
     - fold.py summed junction areas by place (quad drains 20 % high), the
       gate and drain routes were loaded twice and the degeneration nodes
       not at all.
     - minor
     - Junctions are summed per net (doc/notes/fold-junctions-per-net.md),
       each route is loaded once (diplexer_in and diplexer_out), and lna
       gives deg_p and deg_n 20 fF each.
     - tests/test_fold.py (known answer per net) and every receiver bench.
   * - RV18
     - Model runs at 10 ps have a floor of -92 dBc, and the slope tolerance
       of 0.5 is loose.
     - minor
     - In part. The model's two-tones run at 2 ps at -45 and -55 dBm per
       tone with a slope tolerance of 0.1 (the old levels put the IM3
       lines of a -18 dBm intercept at the 10 ps floor). The block runs
       and the transistor two-tone still take one level.
     - model bench, fundamental_slope and im3_slope within 0.1 at every
       corner. Open in part in signoff/pending.
   * - RV19
     - The cascaded NF omits switch noise during LO edges and the bands at
       3 LO +- IF.
     - minor
     - The budget states what it leaves out (switch noise while the LO
       edges cross, harmonics above the third) and counts the bands at
       2.3 and 2.5 GHz from .noise points of the RF pass, converted by the
       switch's third harmonic.
     - model bench (budget_noise_share_lo_third, 0.006 at tt) and
       tests/test_budget.py (a ninth for a hard switch).

4 Review of the plan beyond the specification
=============================================

Section 11 of the architecture was reviewed by reading. DB3 is covered by
the power-down design, DB1 and DB2 by the linearity and selectivity work.
DB4 and DB5 belong to the self-oscillating variant, which has not been
built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - DB1
     - No single IIP3 lever reaches -22 dBm.
     - serious
     - Of the three levers only the RF gain pays. A longer cascode moved
       the intercept by 0.1 dB in three attempts and less IF gain by 0.2
       to 0.3 dB for 2.5 dB of gain, because the cross-modulation follows
       the IF returned to the LNA gate (doc/notes/cascode-length-cross-modulation.md).
       The RF branch to the mixer gives it about 9 dB less RF at tt,
       together with the image notch (doc/notes/rf-branch-notch-and-stretch-iip3.md).
     - Transistor two-tone (scratch decks, extracted) -16.7 to -20.5 dBm
       on the worse side at the four corners. Model row iip3_linearity_typical
       at tt. The stretch row misses at ss_hot on the model (-22.5 dBm) and
       stands in signoff/pending, as do the 30 dB gain floor at ss_bcs and
       the cascaded NF at tt and ff_cold.
   * - DB2
     - A second series trap gives about 30.5 dB of IF rejection, not 40 dB.
     - serious
     - A shunt series LC at 100 MHz from each antenna pin (25 nH with
       104.4 pF) and an image notch at the mixer input (25 nH with 2.07 pF
       at 700 MHz) in place of the tank tap, where a Q = 10 notch reached
       only 14 dB at the cmim corners (doc/notes/image-notch-at-the-tap.md).
     - image_rejection and if_rejection rows, from the selectivity deck in
       the model bench at every corner, and ``make selectivity`` at the
       crossings (doc/runs/selectivity.txt).
   * - DB3
     - Pulling the buffer gates down in power-down would draw about 10 mA
       through the LNA load.
     - serious
     - The buffer is powered down at its sinks only (vb_buf to vss). The
       bias core, its start-up pull-up and every mirror are off with en
       low, and vb_lna, vcas, vb_mix and vlo_cm are pulled to vss.
     - startup bench, rows powerdown_current_typical, powerdown_current
       and restart_current, and conv's wake_up row. Supply current with en low 165 nA at tt and 450 nA at worst (ss_hot), restart within 0.0004 %, wake-up 1.29 us at worst (ss_cold), all from CI's signoff run (extracted). The planted fault startup_pull_up_ungated draws about 1.24 uA at tt with en low.
   * - DB4
     - The self-oscillating variant could not show its loops stable.
     - serious
     - Not done yet: bench netlists that open the feedback capacitors, and
       a kicked idle transient of the variant.
     - None yet (signoff/pending).
   * - DB5
     - Undamped drain tanks pull the oscillator and starve its loop at the
       ends of the range.
     - serious
     - Not done yet: broadband sense elements and a loop gain of at least
       3 at both ends of the range.
     - None yet (signoff/pending).

5 Review of the power-down receiver
===================================

The power-down receiver was reviewed with re-runs of its benches at the
corners and crossings. The fixes below are in the bias cell, the mixer and
LNA gate switches, the LO interface and the benches. "Crossings run" here
is ``make crossings`` on the design of this section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - PD1
     - With en tied high the timer follows the supply through the mirror
       before the core runs, so on a 5 us ramp fast ends early and the LNA
       gate is 60 mV short when the supply is up (ss_cold).
     - serious
     - The timer is held in reset while the start-up sense node is high
       (xmn_tim_s).
     - ramp bench (5 us and 1 ms supply ramps, en tied high) and its row
       ramp_settling, at most 10 us from the end of the ramp until both
       LNA gates stay within 1 mV. 6.31 us at worst (ss_cold) in the CI run of commit 79cbe22, 6.31 us at worst over the crossings (``make crossings``), extracted.
   * - PD2
     - The vlo_cm copy carries 0.8 mA (0.96 mW at tt) only to charge the
       bench LO source's 100 pF coupling capacitors.
     - serious
     - The LO interface is a 50 ohm source through 2 pF per side
       (datasheet section 5, benches/fixture.spice). The vlo_cm copy runs
       at one RF finger through 7.5 kohm, and a copy at nine times the
       current is switched in only during the boost of the fast start.
     - conv supply_mw. 11.39 mW at tt (CI run of commit 79cbe22, extracted), against 12.35 mW before.
   * - PD3
     - In power-down at ff_hot_high 2.6 uA of 5.24 uA leak from vdd
       through xmp_off and xmn_core_b into xr_core.
     - serious
     - xmn_core_on opens the return of xr_core with en low.
     - startup bench, rows powerdown_current_typical and
       powerdown_current. 253 nA at tt, 637 nA at worst over the locked corners (CI run), 3.4 to 6.0 uA at ff_hot_high, the largest with en at 0.3 vdd (``make crossings``), extracted.
   * - PD4
     - The headroom bench reads only the two static LO states, and at the
       crossing of a running LO the RF pair is in triode (balanced quad
       -53 mV at ss_hot, -47 mV at ff_hot_low).
     - serious
     - The bench reads the balanced state too (lo_static with state 0),
       and vlo_cm is raised to 0.83 V at tt.
     - headroom bench and row. 75 mV at worst (ss_cold, vcas mirror output) in the CI run and 56 mV at ss_bcs in the crossings run, extracted; the RF pair keeps 91 mV at ss_hot. The fast-start copies behind open switches are left out (tests/test_headroom.py).
   * - PD5
     - At en = 0.3 vdd the input inverter draws 11.2 uA at ff_hot_high,
       and an open en drifts toward its threshold.
     - serious
     - A weak keeper holds an open en at vss, and the first inverter is
       narrower.
     - startup bench, which holds en at 0.3 vdd in its second low
       interval (judged by the power-down rows) and at 0.7 vdd in its last
       high one (judged by restart_current). Both rows met at every corner and crossing (same runs as PD3); restart within 0.036 % at worst (ff_hot_high).
   * - PD6
     - layout/rules.py spreads device current per grid cell, so strips
       and resistor heads read about half their current.
     - serious
     - Current is spread over a strip by length.
     - tests/test_rules.py (a strip fed along its length, a wire with a
       via at one end, a strip between two fingers) and ``make rules``.
       Least margins 40 % (lna_core), 23 % (gilbert) and 47 % (bias) of the kit limits in the CI run. rules.py simulates the operating point, where the fast-start boost is off, so the boost wiring was sized by hand (doc/notes/bias-boost-drawing.md) and is not measured.
   * - PD7
     - A pin drawn over a whole strap holds it at one potential, so the
       strap reads almost no current.
     - serious
     - Each port's current leaves at a landing at either end of its pin,
       and the worse end is judged.
     - tests/test_rules.py (a pin over a 20 um strap, the landings of
       four pin shapes) and ``make rules``.
   * - PD8
     - gilbert_gain's 12 dB was set for the cell into its loads alone.
     - serious
     - The row stands. It is recorded with out_of_reach and its three
       attempts in signoff/gilbert.toml (doc/notes/gilbert-gain-attempts.md).
     - ``signoff run signoff/gilbert.toml``, OPEN on that row only.
       2.89 dB at ss_cold against 12 dB (CI run, extracted).
   * - PD9
     - CI took 26.5 min (152 CPU minutes). The model bench ran twice,
       idle had four receivers, and about 1.5 us of every record was fast
       start.
     - serious
     - The fast start ends within 0.5 us (copies of each replica switched
       in while the timer is low, timer of 2 x 1.45 pF), and the records
       end 0.4 to 0.5 us after it. idle runs two kicked receivers and reads
       its LO reference in the 100 ns before the kick. The model bench runs
       every transistor transient side by side, and its fault reruns a
       row at tt alone (iip3_typical). conv, idle and leak run with steps
       of at most 20 ps and trtol=20, leak for 0.5 us, the model's LNA
       block run from the operating point for 0.4 us, the longest benches
       start first, and make test runs its jobs side by side
       (doc/notes/ci-time-records.md).
     - Row fast_start (conv.fast_us, at most 0.5 us). CI time in the
       README. 0.47 us at worst (ss_cold) in the CI run and over the
       crossings. .ci/run in a fresh clone of commit c93618d with an empty
       HOME took 13.6 minutes on 8 cores. ``make settle`` misses 0.1 dB at
       ss_cold (doc/notes/fast-start-half-microsecond.md and
       signoff/pending).
   * - PD minor
     - The model bench was never run at ff_hot_high. Three single-line
       changes survived the tests (headroom figure doubled, a strip between
       fingers, the startup deck's figures).
     - minor
     - The model bench at ff_hot_high is in doc/runs/model_corners.txt.
       tests/test_headroom.py checks the printed figure against a known
       case, tests/test_rules.py a strip between two fingers, and the
       startup figures are computed in measure/post.py and tested in
       tests/test_startup.py.
     - ff_hot_high: gain error 0.32 dB, IIP3 -26.3 dBm. tests/test_headroom.py, tests/test_rules.py and tests/test_startup.py pass in CI.
