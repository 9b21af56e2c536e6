# Start-up device probe on the extracted bias

## Failure

With the bias cell extracted, the startup bench gave no idd_ma at tt. Its
supply current was 9.14 mA, as on the schematic.

## Cause

The bench read the start-up device's current with a device probe,
@n.xdut.xrx.xbias.xmstart.nsg13_lv_nmos[ids]. The extracted netlist
renumbers its devices, so the probe read nothing and the start-up device
looked as if it conducted.

## Fix

The bench reads the start-up device by its gate, the sense net, whose name
survives extraction. It prints startup_gate_mv and counts the supply current
only while the gate is below 150 mV, where the device is off by several
decades. The planted fault startup_never_off holds the sense net at the
supply, so it is still caught.
