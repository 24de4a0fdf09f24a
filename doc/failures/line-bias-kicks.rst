Line bias kicked in the ph0 and ph4 slots
=========================================

vbn and vbp carried only the starving gates and 1 fF of route, and besides the four line stages they fed the conditioning stage, the dummy stage after stage 4 and the two window delays. Those switch only in the ph0 and ph4 slots, so the bias rippled at 10 GHz and each line stage switched at a bias of its own. A probe of the line bench's product deck at ff (band 4, vctrl = 0.36 V, interpolator code 4, D = 99.6 ps, build/p0_ff, transistors) read 15.5 mV peak-to-peak on vbn (5.3 mV at 10 GHz, 0.9 mV at 5 GHz) and 14.5 mV on vbp (4.4 mV at 10 GHz, 1.4 mV at 5 GHz), and gaps of 21.8 to 28.9 ps between adjacent taps.

A probe with 1 pF on each bias net had cut the ripple but left 5.5 ps of gap spread (design review case R24), so decoupling was not taken. The stages off the line were first fed from vbn and vbp through 20 kohm and 50 fF. The same probe (build/p1_ff) then read 5.5 mV peak-to-peak on vbn with 0.35 mV at 5 GHz and 0.54 mV at 10 GHz, 0.54 and 0.48 mV on vbp, and a gap spread of 3.7 ps against 7.1 ps. What remained came from the stages' unequal rise and fall (failure note "Stage rise and fall unequal"). That filter hangs a pole and zero near 100 MHz on the diodes (a hand estimate), inside the loop's bandwidth, so the stages off the line now take a second rbias of their own, and the line's vbn and vbp carry the four line stages alone.
