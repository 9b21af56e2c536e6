# Bias power-down, enable input and vlo_cm

The bias cell keeps its constant-gm core, start-up and fast-start timer.
This revision gates the core's leakage path in power-down, gives en a
defined low, holds the timer until the core runs, and sets vlo_cm for an
LO interface with 2 pF of coupling per side (benches/fixture.spice, the
lo_source). Every figure below is from the extracted bias unless it says
otherwise, run by `signoff sim` on signoff/nevrflx.toml or on a scratch copy
of it that adds the crossings of benches/crossings.toml and the scratch
decks named (under build/, not kept).

## 1 Devices

The table lists the devices that were added or resized.

| Device | Size | Purpose |
|---|---|---|
| xmn_core_on | 100 um / 0.13 um, 10 fingers | opens the return of xr_core with en low, 0.2 % of its drop with en high |
| xmn_tim_s | 1 um / 0.13 um | holds the timer in reset while sense is high |
| xmn_en_pd | 0.3 um / 4 um | keeper on en, gate on enb |
| xmp_en_a, xmn_en_a | 1 um and 0.5 um / 0.13 um | first en inverter, narrower against the crowbar current |
| xmn_lo | 5 um / 0.13 um, 2 fingers | vlo_cm sink at one RF finger (was 15) |
| xr_lo | 0.5 um x 14.4 um rppd | 7.5 kohm, vlo_cm 0.83 V at tt |
| xmr_mix | 11 um / 0.13 um, 2 fingers | 10 % wider, against the DIBL of the raised RF pair |

xmn_core_on and xmn_tim_s stand in the free stretch of the NMOS row
between the ties and the switch block, and the keeper where the vlo_cm
sink was wider. `signoff run signoff/bias.toml` ends SIGNOFF PASS, and
`make rules` gives the bias a least margin of 60 % against the kit's
current density (vb_mix, a 0.16 um Metal1 strip, 0.40 mA/um at
ff_hot_high).

## 2 Fast start

The table below was taken with the 8.0 pF timer of this cell before the
boost. The timer is now 2 x 1.45 pF with copies of the replicas switched in
while it is low (Fast start within half a microsecond), and fast falls
through 0.6 V at 0.31 us (tt), 0.35 us (ss_hot), 0.47 us (ss_cold) and
0.28 us (ff_cold) on the extracted cell (fastfall deck, LO and tone
running). The crossings print it as conv.fast_us (doc/runs/crossings.txt).

fast falls when one mirror unit has charged the timer to the
threshold of its first inverter. The table gives the fall of fast through
0.6 V after en rises at 10 ns, in a scratch deck of the receiver with the
LO source at amp=0 (fastfall, all corners and crossings), with each island
at that instant less its value at 4 us.

| Corner | fast falls | LNA gate | RF gate | vcas |
|---|---|---|---|---|
| tt | 0.78 us | −0.27 mV | −0.46 mV | −3.69 mV |
| ss_hot | 0.81 us | −0.20 mV | −0.40 mV | −7.67 mV |
| ss_cold | 1.21 us | −0.22 mV | −0.46 mV | −3.49 mV |
| ff_cold | 0.71 us | −0.37 mV | −0.68 mV | −1.60 mV |
| ff_hot_low | 0.48 us | −0.23 mV | −0.53 mV | −6.70 mV |
| ff_hot_high | 0.50 us | −0.32 mV | −0.67 mV | −4.61 mV |
| ss_bcs | 0.78 us | −0.79 mV | −1.35 mV | −5.25 mV |
| ff_wcs | 1.11 us | −0.31 mV | −0.55 mV | −1.01 mV |

With the 8.0 pF timer the fast start within 0.5 us was not met. conv at the locked corners with the bias extracted
reads 41.12 dB at tt and 37.52 dB at ss_cold, with wake_us 0.89 and 1.29 us
(`signoff sim signoff/nevrflx.toml conv --corner CORNER`, 1.6 us).

With en tied high the timer is held in reset while sense is high, so it
counts only once the core carries about a twentieth of its current. On a
slow supply ramp the core runs before the supply is up, so fast still ends
before the ramp does. The gate islands then settle through their 52 kohm
bias after the ramp. The table gives a scratch copy of the startup bench
with vsup ramping from 0 and en tied high (ramp, `--at tramp=1m` for the
long ramp). The islands are the nodes xdut.xrx.xlna.gate_p and
xdut.xrx.xlna.gate_n, and fast is xdut.xrx.fast.

| Corner | 5 us ramp, gate at its end | 5 us ramp, 10 us later | 1 ms ramp, gate at its end | 1 ms ramp, 10 us later |
|---|---|---|---|---|
| tt | −18.4 mV | −0.007 mV | +0.12 mV | +0.0001 mV |
| ss_hot | −46.5 mV | −0.075 mV | +0.13 mV | +0.0002 mV |
| ss_cold | −59.5 mV | −0.090 mV | +0.14 mV | +0.0002 mV |
| ff_cold | +1.8 mV | +0.0003 mV | +0.11 mV | 0.0000 mV |
| ff_hot_low | +0.2 mV | +0.0001 mV | +0.08 mV | 0.0000 mV |
| ff_hot_high | +4.5 mV | +0.0005 mV | +0.10 mV | 0.0000 mV |
| ss_bcs | −29.8 mV | −0.002 mV | +0.09 mV | 0.0000 mV |
| ff_wcs | −8.8 mV | −0.009 mV | +0.16 mV | +0.0003 mV |

Each figure is the gate against its mean over the last microsecond of a
run that ends 20 us after the ramp, and both gates read the same within
0.1 uV. On the 1 ms ramp fast never rises above 0.42 V, because the timer
counts out while the supply is still low.

## 3 Power-down

With en low, xmn_core_on opens the return of xr_core, so xmn_core_b no
longer leaks from the raised pgate into the resistor. The bias alone was
run in power-down (pdsplit, a scratch deck of the cell with en_source at 0)
and the receiver in the startup bench. The core's part is the drop across
xr_core over its resistance. The table gives the split of the supply
current with en low.

| Part | tt | ff_hot_high |
|---|---|---|
| Bias core (xr_core) | below 1 nA | about 0.1 uA |
| Rest of the bias | 19 nA | 0.55 uA |
| Rest of the receiver | 49 nA | 2.61 uA |
| Receiver (startup.idd_off_na) | 68 nA | 3.26 uA |

The startup bench reads 68 nA (tt), 143 nA (ss_hot), 12 nA (ss_cold),
42 nA (ff_cold), 3.11 uA (ff_hot_low), 3.26 uA (ff_hot_high), 5.2 nA
(ss_bcs) and 50 nA (ff_wcs), with idd_ma at least 6.64 mA (ss_cold) and
restart_pct at most 0.0003 %.

## 4 Enable input

The first inverter is short and narrow, and a keeper (xmn_en_pd, gate on
enb) holds an open en at vss. With en open the receiver draws 62 nA at tt
and 3.26 uA at ff_hot_high (enfloat, the startup copy with a 1 Tohm
driver), as in power-down. A driver holding en at 0.3 vdd feeds the keeper
about 7 uA (the drop across the 200 ohm of en_source), and one at vdd feeds
it nothing, since enb is then low. The supply currents with en at 0.3 and
0.7 vdd are tabled in Crowbar current of the en input.

## 5 vlo_cm and headroom

The vlo_cm copy runs at one RF finger (about 50 uA at tt) through 7.5 kohm,
and its drop of 0.37 V at tt is close to the mixer load's own. The
headroom bench now also reads the balanced quad (lo_static with state=0).
The table gives headroom.headroom_mv (`signoff sim` of the headroom bench
at every corner and crossing).

| Corner | Least margin | Device |
|---|---|---|
| tt | 190 mV | lna_core CS, state +1 |
| ss_hot | 91 mV | gilbert RF pair, balanced |
| ss_cold | 75 mV | bias vcas mirror output, balanced |
| ff_cold | 177 mV | gilbert quad, state −1 |
| ff_hot_low | 79 mV | lna_core CS, state +1 |
| ff_hot_high | 87 mV | lna_core CS, state −1 |
| ss_bcs | 56 mV | bias vcas mirror output, state −1 |
| ff_wcs | 167 mV | gilbert quad, state +1 |

At tt conv reads supply_mw 11.44 mW. The mixer diode is 10 % wider
because the raised vlo_cm holds the RF pair above the diode's Vds. An
earlier version with the diode at the RF density and the sink at one and a
half RF fingers read 11.68 mW (conv at tt). Where a state ties, the device
named is the first that the bench lists.
