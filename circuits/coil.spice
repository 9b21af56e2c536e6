* ============================================================================
* coil.spice    lumped external coil, Q = 10 at f0
* ============================================================================
* Off-core part, so L is ideal and its loss is a plain series R that
* .noise sees as thermal noise. Q is held at its design frequency only.

.subckt coil a b l=10n f0=900e6 q=10
lcoil a m {l}
rloss m b {2*3.14159265*f0*l/q}
.ends coil
