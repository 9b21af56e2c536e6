# OpenVAF crash on the IF noise node

## Failure

OpenVAF 23.5.0 panicked in its small-signal network pass
(sim_back/src/topology/small_signal_network.rs, line 288) while compiling
model/nevrflx.va, once the IF pass's white-noise node was added to the
input of its second-order section.

## Cause

That input reaches the RF path through kx v_if^2, so the noise node's
voltage appears squared in a contribution. Removing that one term let the
file compile. The RF and mixer noise nodes, which reach only linear terms and
the mixer's cubic, compile as they are.

## Fix

The IF pass noise is added at the IF pass output, inside the buffer term,
where it reaches no other path. The bench refers its density there
(sn_if = IF pin noise / g_buf^2). The other noise nodes stay at the inputs
of their passes.
