Order bench events beyond their targets
=======================================

The order bench moved ph0 by lengthening or shortening one input high time by the target, less the lock point's offset.
On the loaded line ph0 does not follow the high time one for one.
The previous revision's runs placed the single events at +20.9 to +21.5 and -22.2 to -23.2 ps and the +/-10 ps cycles at +10.8 to +11.1 and -10.4 to -10.5 ps (runs build/ordl2_tt, build/ordl2_ss and build/ordl2_ff, transistors).
At ss the late flop read in window at +18.95 ps and was undecided at +20.18 ps, so ``window_in`` there passed only through the overshoot.

On this revision at tt (band 4 at 0.35 V, development run build/ord/exp, transistors) a single high time 20 ps longer put ph0 17.6 ps late and one 20 ps shorter put it 22.5 ps early, and single 10 ps changes gave +9.0 and -10.3 ps.
In cycles that alternate between +m and -m the early side moved by 0.97 to 1.02 of m and the late side by about 0.9.
Moving the input's rising edge instead gave +18.1 and -18.5 ps for 20 ps and moved the following cycle by up to 3.9 ps, so it was not taken.

Cause
-----

The receiver, the conditioning stage and the line respond to a shortened high or low phase by more or less than its length.
The response depends on the sign and size of the change and on the cycles around it.

Fix
---

The lock-point run applies each pattern of the main run once and reads the offsets that it gives: +/-10 ps in turn, and single changes of +/-17 and +/-23 ps.
The main run places the alternating cycles with their own gain and each 20 ps event by interpolating between its two single reads, and every judged cycle must then lie within 1 ps of its target.
The judged cycles then landed within 0.42, 0.34 and 0.70 ps of their targets at tt, ss and ff, and every single event within 0.46 ps (runs build/ord/new3_tt, build/ord/new4_ss and build/ord/new4_ff, transistors).
Most of what remains is a slow drift of the lock offset over the run (up to 0.4 ps at ff) and the cycle after an event.
With the events at their targets, the window flops at ss read them in window or undecided, and ``window_in`` is not met at ss.
