Replica amplifier range at the window top
=========================================

At ss the up current ran 5 to 8% above the down current at vctrl = 0.45 V and above. The amplifier output could not fall below its tail node, which follows the input common mode up, so it lost control of the up gate. The input pair is now nmos_rvt, which works in weak inversion at 0.2 V and leaves room above the tail at 0.465 V, and the up sources are pmos_slvt, which lifts their gate voltage to about 0.43 V. The DC pump deck (schematic, transistors) then gave at most 1.8% mismatch at ss over 0.2 V to vdd - 0.2 V.
