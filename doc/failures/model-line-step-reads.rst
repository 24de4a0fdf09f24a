Line reads after a step of vctrl
================================

The model bench reads the loaded line at many band and vctrl settings in one transient, stepping the settings between segments. The first run (build/m1_tt, tt) read the segments wrongly in two ways. The last read of each segment showed an error 5 to 20 ps off the others, because its ph0 edge starts at ref's fall and was still in the line when the next step came. The delay also kept moving for several cycles after a step of vctrl (131.3, 129.3, 128.9, 128.6 ps), because the bias settles with a pole near 380 MHz at tt, about two reference cycles.

Each step now comes just after the ref rise that opens its segment, once the previous falling edge has left the line. The first read of a segment is dropped, and the settled value is extrapolated from the last two reads with the decay ratio a cycle that the vctrl segments of the same run show (0.61 at tt, build/m3_tt). The lead flop's reading is compared with the error of the cycle that it sampled, never with the extrapolated one.
