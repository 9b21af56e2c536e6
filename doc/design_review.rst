=====================================
nevrflx design review findings
=====================================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation.
Each finding below is kept with its failing case, its severity, the fix
that the architecture now carries and the run that covers it. Results are
from the schematic (transistor netlists of the leaf blocks, no layout) and
name the run that made them.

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
     - diplexer_in_z bench (branch impedances), s11 and conv. ``make dr1`` (doc/runs/diplexer_in_z.txt): RF branch 872 ohm or more at 100 MHz, IF branch 4.46 kohm or more at 900 MHz and 0.62 dB or less of loss at 100 MHz, at all four corners. s11 -21.9 dB and conv_gain 33.8 dB at their worst corners (CI's signoff run). The branch bench is not run by CI, since no row uses it.
   * - DR2
     - if_return and the IF coil pass DC, so the mixer outputs pull the
       LNA gates far above one Vgs and each half draws 12 mA or more.
     - serious
     - The IF branch blocks DC with a series cap_cmim; the gates are biased
       only from vb_lna through at least 40 kohm.
     - supply_power row and the LNA gate voltage printed by conv.
       The gates sit at 0.41 to 0.50 V over the four corners, as conv prints them; supply_power 10.5 mW at tt (CI's signoff run).
   * - DR3
     - The loop budget used the conversion gain; held static, the quad is a
       gm R amplifier 3.9 dB higher, and the 900 MHz return path reaches a
       gain margin of 7.4 dB at ff_cold.
     - serious
     - Loop budgeted with the static gain; 45 dB of 100 MHz rejection in
       diplexer_out's RF branch; IF branch at least 4 kohm at 900 MHz;
       two poles in if_return.
     - loop bench, differential injection in each static LO state, at every
       corner. Differential margin 24.5 dB or more in both LO states at every corner, the least at ff_cold (CI's signoff run).
   * - DR4
     - The halves have no tail and the quad passes common mode in every
       LO state, so a common-mode loop around the return is never chopped.
     - serious
     - if_return capacitors to vss; common-mode injection with the balun
       centre tap terminated and open; common-mode lines in the idle bench.
     - loop bench (common-mode cases) and idle bench. Common mode with the tap terminated: 30.5 dB or more. Tap open: 12.4 dB at ss_hot, the worst of all cases, after the shared common-mode degeneration coil was added (doc/notes). Idle lines -101.1 dBV or lower, differential and common mode (CI's signoff run).
   * - DR5
     - A symmetric, noiseless idle transient cannot grow an oscillation to a
       visible level in 400 ns.
     - serious
     - A 1 ns kick at 20 ns, differential from the antenna source and
       common mode at the centre tap; largest line of either kind in the
       last 100 ns.
     - idle bench, no_oscillation row. Largest line -101.1 dBV at ss_cold against -50 dBV (CI's signoff run).
   * - DR6
     - With the quad held static, the trap's returned admittance flips sign
       with the LO state, so S11 reads anywhere from -19.3 to -6.9 dB.
     - serious
     - nf and s11 run with the quad balanced (LO source AC-coupled and
       silent).
     - nf and s11 benches. lna_nf 1.99 dB and s11 -21.9 dB at their worst corners, with the quad balanced (CI's signoff run).
   * - DR7
     - Separate cubic terms per pass miss the RF by IF products of the
       shared LNA and read the IIP3 about 3 dB high.
     - serious
     - One cubic on the LNA's summed gate voltage in the model, cross
       products in the budget, a transistor two-tone compared with the
       model at tt.
     - Not built yet: the model and its bench are listed in signoff/pending.
   * - DR8
     - At L = 0.13 um and 0.12 V of overdrive, Cgs is about 0.3 pF, so the
       gate coil would be 116 nH and NF about 9.9 dB.
     - serious
     - Cgs near 1.3 pF per half in moderate inversion; the IIP3 need is an
       intercept voltage of at least 150 mV per side at the gate.
     - nf bench (lna_nf row) and the lna_gm3 DC sweep (make gm3).
       The LNA device is 1200 um at L = 0.13 um, about 1.2 pF of gate capacitance, with a 22 nH gate coil; lna_nf 1.99 dB at the worst corner (CI's signoff run); ``make gm3`` at tt gives 283 mV per side (doc/runs/lna_gm3_tt.txt). The intercept voltage at ss_cold is not recorded by a project bench yet.
   * - DR9
     - 20 dB at IF needs about 600 ohm, which at loaded Q 5 is about 190 nH
       and 13 pF.
     - serious
     - Coils are external lumped parts listed in the README; a shunt
       rppd holds the IF tank's loaded Q.
     - conv_gain at every corner and the README's coil table. Worst
       conv_gain 33.8 dB at ss_cold (CI's signoff run).
   * - DR10
     - A signed model error of -3 dB passes a bare max of 1.5 dB.
     - minor
     - The model bench prints the absolute error.
     - Not built yet: listed in signoff/pending with the model.
   * - DR11
     - The constant-gm bias lowers the LNA overdrive to about 0.7 times at
       ss_cold.
     - minor
     - The IIP3 budget is held at ss_cold.
     - lna_gm3 sweep at tt; the ss_cold IIP3 comes with the model (pending).
   * - DR12
     - A start-up circuit that never turns off still passes bias_startup.
     - minor
     - The startup bench prints the start-up device's current once settled.
     - startup bench, startup_ua figure. startup_ua at most 0.0006 uA at every corner; the bench prints the supply current only while the start-up device is below 1 uA, and the planted fault startup_never_off (sense device gate on vss) is caught at all four corners with 108 to 262 uA left on (CI's signoff run, faults check).
