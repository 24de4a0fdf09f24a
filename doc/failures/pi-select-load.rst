pi output moved by a select at zero weight
==========================================

With a transmission-gate tap mux, changing ``sel_even`` while the even side carried no current moved the output edge by 10 ps at tt, and the 64-code sweep gave an INL of 2.7 LSB with steps of 3.5 LSB at the segment boundaries. Two causes were found. A selected tap was loaded by the mux node and the pair gates behind it, so the tap that served as the time reference slowed whenever it was selected, and the even steering devices, whose gates sat at a fixed reference, still leaked current into the idle side. The mux was moved into the current domain, so every tap always drives the same two pair gates and the selects only route the tail current, and each unit is now steered by its weight bit and the bit's complement. The same change at zero weight then moved the output by 1.7 ps (fixed-code transients at tt).
