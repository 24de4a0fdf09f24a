Hold clear too short to reset the event node
============================================

The hold's clear pulse is the time between ckb falling and ckd rising after clk625 rises, and with only the inverter's own gate load ckd rose 10 ps after ckb fell.
The weak clear stack could not lift the event node in that time, so a power-up event stayed held in every later clk625 period.
A 2 fF capacitor on ckd widens the clear to about 50 ps (still far below the 200 ps that a set pulse lasts), and a run of the hold alone with set pulses placed around the clk625 edges, on schematic transistors at tt, showed it.
