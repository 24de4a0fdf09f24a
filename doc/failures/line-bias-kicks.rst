Line bias kicked in the ph0 and ph4 slots
=========================================

vbn and vbp carried only the starving gates and 1 fF of route, and besides the four line stages they fed the conditioning stage, the dummy stage after stage 4 and the two window delays. Those switch only in the ph0 and ph4 slots, so the bias rippled at 10 GHz and each line stage switched at a bias of its own. A probe of the line bench's product deck at ff (band 4, vctrl = 0.36 V, interpolator code 4, D = 99.6 ps, build/p0_ff, transistors) read 15.5 mV peak-to-peak on vbn (5.3 mV at 10 GHz, 0.9 mV at 5 GHz) and 14.5 mV on vbp (4.4 mV at 10 GHz, 1.4 mV at 5 GHz), and gaps of 21.8 to 28.9 ps between adjacent taps.

A probe with 1 pF on each bias net had cut the ripple but left 5.5 ps of gap spread (design review case R24), so decoupling was not taken. The stages off the line were first fed from vbn and vbp through 20 kohm and 50 fF. The same probe (build/p1_ff) then read 5.5 mV peak-to-peak on vbn with 0.35 mV at 5 GHz and 0.54 mV at 10 GHz, 0.54 and 0.48 mV on vbp, and a gap spread of 3.7 ps against 7.1 ps. What remained came from the stages' unequal rise and fall (failure note "Stage rise and fall unequal"). That filter hangs a pole and zero near 100 MHz on the diodes (a hand estimate), inside the loop's bandwidth, so the stages off the line now take a second rbias of their own, and the line's vbn and vbp carry the four line stages alone.

With the line alone on its bias, the line bench still read 3.04, 2.79 and 3.44 mV peak-to-peak on vbn and 2.56, 3.46 and 1.61 mV on vbp at tt, ss and ff (transistors, CI run of commit 44e6e0b). A Fourier sum over the last two periods of its lock point put 0.32 to 0.38 mV of vbn's amplitude at 5 GHz and 0.05 to 0.29 mV at 10 GHz, and 0.40 to 0.56 mV and 0.04 to 0.32 mV of vbp's. Each net then had about 21 fF and 5 kohm at tt, so the kicks met little capacitance. rbias now runs both legs at twice the current in twice the fins, which halves its output resistance at unchanged DC levels, and carries a 250-fin MOS capacitor (L = 168 nm) on each net. The line bench then read 0.68 to 0.78 mV on vbn and 0.36 to 0.86 mV on vbp, with 5 GHz amplitudes of 0.15 mV at most (runs build/bias_line_tt, bias_line_ss and bias_line_ff). The bias pole fell from 0.78 to 1.05 GHz to 372 to 432 MHz at the lock points (vbn against vctrl, .ac), still more than four times the loop bandwidth, and the model carries it.
