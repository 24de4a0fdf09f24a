pi unit currents starved
========================

The first pi schematic gave only 58 mV of swing on the summing nodes at tt instead of about 0.25 V. The even-side steering devices were rvt with their gates at a 0.35 V reference, so the unit sources sat at 16 mV in deep triode and the steering devices, not the sources, set the current. The input pairs, the select switches and the steering devices were widened and moved to slvt and the reference was raised to 0.5 V, after which the unit sources sat near 0.14 V and the swing was about 0.25 V (transient of the pi with a fixed code at tt, run from the interpolator testbench's deck).
