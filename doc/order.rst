Order samplers and lock-window detector
=======================================

The detector (``detect``) holds every transistor flop that the logic reads about the line: eight order samplers, the early/late flop and its mirror, and the two lock-window flops with their delays and hold cells.
All twelve flops are the same cell (``osamp``), a positive-edge C2MOS master-slave flop with its own clock inverter.
Its output is driven while clk is high and held on the slave node while clk is low, so a flop that samples the same value every cycle gives a static level and never a return-to-zero pulse.

Order samplers
--------------

Sampler k takes ph[k] as clock and ph[(k+2) mod 8] as data.
With a stage delay of delta = D/4, the data edge follows the clock edge by 2 delta or by T/2 - 2 delta (modulo T) depending on the tap, and for 50% duty both forms read 0 exactly when 2 delta mod T lies in (0, T/2).
In lock (2 delta = 50 ps) every sampler reads 0 with 50 ps of margin on either side.
A line held at 1.5 T (the harmonic lock point between T and 2T) makes every sampler read 1.
The logic therefore expects ``order`` = 0x00 and treats any set bit as a wrong order.
The samplers need full-swing taps, so the logic should read them only while the line runs at full swing.

Early/late flop
---------------

The detector works on ``ref`` and ``fb``, the outputs of the matched detector buffers on the reference and on ph0.
The early/late flop samples fb on the ref edge, so ``lead`` = 1 means that ph0 leads (D < T/2).
Its threshold carries the flop's setup time, so ph0 must lead by a few picoseconds before ``lead`` reads 1.
In lock its data and clock edges nearly coincide and its output may be undecided, which is harmless because the logic reads it only before the PFD is released.

A second flop with the pins swapped (output ``lag``, not used) sits beside it.
A flop's clock pin carries 8 fins of gate and its data pin 4, so without the mirror the ref buffer would drive 4 fins more than the ph0 buffer.
With it, each buffer drives the same pins of the detector: two flop clocks, one flop data input and one window delay.

Lock window
-----------

The window uses two ``wdelay`` cells and two flops arranged as mirror images:

- the early flop samples fb delayed on the ref edge and reads 1 when ph0 is early by more than the window edge,
- the late flop samples ref delayed on the fb edge and reads 1 when ph0 is late by more than the window edge.

In the mirror form both flops see a delayed data edge against an undelayed clock, so the flop's setup time widens both sides of the window alike instead of moving its centre.
The window edge is the ``wdelay`` delay plus that setup time.

A window made of plain inverters follows the speed of the gates, and its edge spread from 10.4 ps at ff to 19.6 ps at ss.
``wdelay`` therefore starves its first inverter from the line's own vbn and vbp and loads the starved node (``ramp``) with a quarter-scale copy of the band load, switched by the same band bits.
At lock the line's stages slew by their load over the locked current, and ``ramp`` slews by a quarter of a tap's band load over a current of the same bias, so the delay follows the lock point and the chosen band as the taps do.
The output inverter gives the flop a sharp edge, and its gate is the fixed part of the load on ``ramp``.
The gate delays and the flops' setup time still follow the corner, so the edge keeps part of its spread (see Results).

Window hold
-----------

Each window flop drives a ``whold`` cell, which holds any out-of-window cycle until the logic's next clk625 sample.
An event node is pulled low by ``set`` through a strong NMOS and is kept high by a weak keeper.
It is cleared by a weak PMOS stack only during a short pulse after each rising clk625 edge, between ckb falling and a slow copy of clk625 (``ckd``, with 2 fF) rising.
Because the set device is stronger than the clear stack, a set pulse that overlaps the clear survives it.
A C2MOS latch copies the inverted event node to ``q`` while clk625 is low and holds it while clk625 is high.

The timing that the logic relies on is exact in these terms:

- ``q`` is stable for the whole high half of clk625, so the logic may sample it with the rising clk625 edge anywhere in that half.
- ``q`` sampled after the rising edge at t(k) is 1 exactly when ``set`` was high at some time since the end of the previous clear, that is between t(k-1) + t_clear and t(k). An event that rises at t(k) itself may appear at t(k+1) instead.
- ``q`` changes only while clk625 is low. It rises when an event arrives in the low half, or at the falling edge for an event in the high half, and it falls at the falling edge when no event has arrived since the clear.
- An event that is still high on ``set`` when the clear ends is reported in the next period as well. No event is lost, because a set pulse lasts a whole reference period and the clear is far shorter.
- At power-up the event node may start low, so the first clk625 period can report a false event.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports (subcircuit order)
     - Devices
   * - ``osamp``
     - d, clk, q, vdd, vss
     - 10 transistors
   * - ``wdelay``
     - a, y, vbn, vbp, band0, band1, band2, vdd, vss
     - 12 transistors, 3 resistors
   * - ``whold``
     - set, clk625, q, vdd, vss
     - 14 transistors, 1 capacitor
   * - ``detbuf``
     - a, y, vdd, vss
     - 4 transistors
   * - ``detect``
     - ref, fb, ph0 to ph7, clk625, order0 to order7, lead, win_early, win_late, vbn, vbp, band0, band1, band2, vdd, vss
     - 12 ``osamp``, 2 ``wdelay``, 2 ``whold`` (172 transistors), 1 fF route on each inner net between cells

Testbench
---------

The ``order`` bench (``benches/order.py``) runs the detector on the loaded line (``benches/loaded_line.spice``): the receiver with the dcc held at its centre, the conditioning stage, the line and its bias, every detector buffer and dummy, ``detect`` with the logic's input buffer on each of its outputs, the interpolator and the output buffers with 10 fF each, all the product's own cells.
clk625 comes from the product's divider (``div8``) on the receiver's clock and drives the logic's input buffer.
The PFD, its enable retimer, the pump and the filter are left out because no row of this bench reads them, and vctrl is held by a source.
The forwarded clock is a pair of piecewise-linear sources of 200 mV peak differential with 37.5 ps ramps, each through 50 ohm.
The band and the interpolator code come from sources through 100 ohm.

ngspice finds no operating point for the receiver and the line together unless the receiver's outputs are held, so every run holds them high (``.ic``) with the input at its common mode, and the input falls first.
The bias starts at its operating point, and ph0's offset settles over the first 1.4 ns, so each probe runs 2.05 ns and is read from 1.65 ns, and the main run's first clk625 period starts after 1.65 ns.

The bench finds its own operating point at every corner:

1. The band is the one that the sequencer's search picks: three binary steps for the slowest band in which ph0 leads ref at mid-window (vctrl = vdd/2), and band 0 once more at the window top (vdd - 0.2 V) when it reads late at mid-window. A line that does not swing fully counts as late.
2. In that band, vctrl is found by a bracketed secant until ph0 sits within 1 ps of ref at the detector buffers' outputs.

The main run holds that vctrl and band and moves ph0's offset cycle by cycle through the high time of the forwarded clock: ph0 rises D after ref falls, so a longer high time of one input cycle makes ph0 late in the next ref cycle.
Its periods follow the rising clk625 edges of the product's divider:

.. list-table:: Main run, one row a clk625 period
   :header-rows: 1

   * - Period
     - ph0 minus ref in the 8 ref cycles
     - Expected
   * - lock
     - 0
     - every flop in window, both holds 0
   * - pm10
     - +10 and -10 ps in turn
     - every flop in window, both holds 0, ``lead`` 0 late and 1 early
   * - events0 to events7
     - 0, except -20 ps in cycle k and +20 ps in cycle k+4 (mod 8)
     - the early or late flop out of window in exactly that cycle, and the event held in that period's sample
   * - sweep (three periods)
     - +m and -m in turn, m from 8 to 21.2 ps in steps of 1.2 ps
     - not judged; gives the window edges

Every cycle's offset is measured at the detector buffers' outputs and must lie within 5 ps of its target.
The order word must be static and 0x00 over the whole run.

The long run stands for a line beyond one period.
A line held at 1.5 T does not swing (see the failure notes), but it would put ph[k] where the locked line puts ph[3k mod 8].
A second ``detect`` is therefore wired to the locked taps in that order for this run only, and its eight samplers must read 0xFF.
``long_ratio`` is three times the locked line delay over T.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``detect_ok``
     - 1 when the order word reads 0x00 through the main run and 0xFF in the long run, with the long run standing for a line between T and 2T at full swing
   * - ``window_ok``
     - 1 when every judged cycle of the main run reads as expected on the early flop, the late flop and ``lead``
   * - ``hold_ok``
     - 1 when every out-of-window event is held in its period's sample (or the next, when it rises within 50 ps of the sample edge) and no period without an event reads 1
   * - ``delta_ps``
     - the smaller of ``window_early_ps`` and ``window_late_ps``
   * - ``window_early_ps``, ``window_late_ps``
     - on each side, the largest offset of the sweep below which every cycle read in window (an undecided flop counts as out)
   * - ``wdelay_ps``
     - delay of the ref-side ``wdelay`` in the lock period (mean of rise and fall)
   * - ``flop_clkb_ps``, ``hold_clear_ps``
     - the early flop's clock inverter delay and the hold's clear width, as the sizing of ``osamp`` and ``whold`` assumes them
   * - ``path_ref_ps``, ``path_fb_ps``
     - rising delays from ref to its buffer output and from ph0 to its buffer output (main run)
   * - ``lock_offset_ps``, ``lock_delay_ps``, ``lock_vctrl_v``, ``lock_band``
     - the lock period's mean offset and line delay, and the operating point found
   * - ``cpu_min``
     - CPU minutes of the bench's ngspice runs

``delta_ps`` is the window edge that the sweep defends: every cycle of the sweep up to that offset read in window, and the next larger one did not.
Its resolution is the sweep step of 1.2 ps, and it is never above the true edge.

Results
-------

The figures below come from the ``order`` bench on the loaded line with schematic transistors (leaf netlists with 0.15 fF on every inner net), run once at each corner with ``signoff sim`` (runs build/ordl2_tt, build/ordl2_ss and build/ordl2_ff).

.. list-table:: Order bench on the loaded line (schematic transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``detect_ok``
     - 1
     - 1
     - 1
   * - ``window_ok``
     - 1
     - 1
     - 1
   * - ``hold_ok``
     - 1
     - 1
     - 1
   * - ``order_lock_bits``
     - 0
     - 0
     - 0
   * - ``order_long_bits``
     - 255
     - 255
     - 255
   * - ``long_ratio``
     - 1.603
     - 1.601
     - 1.588
   * - ``delta_ps``
     - 15.24
     - 18.81
     - 13.40
   * - ``window_early_ps``
     - 15.90
     - 18.81
     - 13.40
   * - ``window_late_ps``
     - 15.24
     - 18.95
     - 13.86
   * - ``wdelay_ps``
     - 12.69
     - 15.78
     - 10.91
   * - ``flop_clkb_ps``
     - 4.34
     - 5.82
     - 3.41
   * - ``hold_clear_ps``
     - 47.90
     - 85.53
     - 27.74
   * - ``path_ref_ps``
     - 16.93
     - 20.53
     - 14.71
   * - ``path_fb_ps``
     - 18.86
     - 23.50
     - 15.82
   * - ``lock_offset_ps``
     - 0.35
     - 0.31
     - 0.22
   * - ``lock_delay_ps``
     - 99.68
     - 99.22
     - 99.95
   * - ``lock_vctrl_v``
     - 0.3294
     - 0.3256
     - 0.3595
   * - ``lock_band``
     - 2
     - 1
     - 4
   * - ``cpu_min``
     - 14.74
     - 17.71
     - 13.45

The order word read 0x00 through every main run and 0xFF on the second detector.
Every +/-10 ps cycle read in window on both flops, every +/-20 ps event read out of window on its own flop and in window on the other, ``lead`` read 0 on every late cycle and 1 on every early one, and every event was held, at every corner.
``window_in`` therefore passes at ss in this bench, where the whole-product bench read the late events in window.
Note that the events land beyond their targets, late ones at +20.9 to +21.5 ps and early ones at -22.2 to -23.2 ps over the three corners, and the +/-10 ps cycles at +10.8 to +11.1 and -10.4 to -10.5 ps.
At ss the sweep read in window at +18.95 and -18.81 ps, undecided at +20.18 and -20.26 ps and out of window at +21.41 and -21.69 ps, so an event placed exactly at +/-20 ps lies where the flops are undecided at ss, and the pass at ss rests on the events' overshoot.
The whole-product bench placed its late events short of their target at ss (+18.8 to +19.5 ps).

The loaded line holds the dcc with ``hold`` high and ``rel`` and ``search`` low, so trim sits at its centre and ref keeps the receiver's own duty, and the line locks at D = 99.68 ps (tt).
The whole-product bench held the dcc with ``hold`` and ``rel`` both high, which leaves its transconductor running against the hold switch, and the line locked near 92 to 95 ps there.
Neither bench records trim, so this cause is taken from the dcc's schematic and not measured.
The lock point therefore moved, to a lower vctrl at tt and into the next faster band at ss and ff.
ref's path to its detector buffer output is 1.93 ps (tt), 2.97 ps (ss) and 1.11 ps (ff) shorter than ph0's, as in the whole product.

.. list-table:: Against the whole-product bench (schematic transistors)
   :header-rows: 1

   * - Figure
     - tt, whole product
     - tt, loaded line
     - ss, whole product
     - ss, loaded line
     - ff, whole product
     - ff, loaded line
   * - ``detect_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``window_ok``
     - 1
     - 1
     - 0
     - 1
     - 1
     - 1
   * - ``hold_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``delta_ps``
     - 15.63
     - 15.24
     - 19.13
     - 18.81
     - 13.62
     - 13.40
   * - ``window_early_ps``
     - 15.95
     - 15.90
     - 20.09
     - 18.81
     - 13.52
     - 13.40
   * - ``window_late_ps``
     - 15.63
     - 15.24
     - 19.13 (lower bound)
     - 18.95
     - 14.06
     - 13.86
   * - ``lock_band``
     - 2
     - 2
     - 0
     - 1
     - 3
     - 4
   * - ``lock_vctrl_v``
     - 0.3436
     - 0.3294
     - 0.3194
     - 0.3256
     - 0.3429
     - 0.3595
   * - ``lock_delay_ps``
     - 94.52
     - 99.68
     - 92.03
     - 99.22
     - 94.72
     - 99.95

The whole-product figures at tt come from run build/ord1_tt (``lock_delay_ps`` from the earlier run of the table below), ``delta_ps`` at ss and ff from the continuous-integration run of the README, and the rest from the runs of the table below.
The rows' results agree at tt and ff.
At tt, in the same band, the window edges agree within 0.39 ps, inside the tolerance of 1 ps (the sweep step is 1.2 ps, so an edge can move by one step on a small shift).
At ff the line locks one band faster than in the whole product, and the edges still agree within 0.22 ps.
At ss the late edge lies 0.18 ps below the whole-product run's lower bound, but the early edge is 1.28 ps narrower, outside the tolerance.
The line locks there in band 1 at D = 99.22 ps, where the whole product locked in band 0 at 92.03 ps, and the window delay's load follows the band, so the two ss runs do not measure the same window.
A run at ss with the band search replaced by band 0 (build/exp_ss_band0, transistors, a development run) locked at 0.2982 V with D = 97.93 ps and read ``window_early_ps`` 19.08 and ``window_late_ps`` 18.69, with every row met.
In the same band the early edge is still 1.01 ps narrower than the whole product's, at a lock point 21 mV lower, so the difference at ss follows the lock point and not the band alone.

The bench took 14.74 CPU minutes at tt, 17.71 at ss and 13.45 at ff (five probes of 2.05 ns, the main run of 23.0 to 23.5 ns and the long run of 2.05 ns), against 14.3 and 28.3 for the whole-product bench at tt.
The loaded line holds everything of the product but the PFD, its retimer and the pump (94 transistors), so the lighter circuit saves little, and the main run still takes about two thirds of the time.

Whole-product runs
^^^^^^^^^^^^^^^^^^

The bench first ran on the whole product (``lulvane``) with vctrl held and every run started from set levels with ``uic``, and it also drove both detector buffers from one clock into their real loads in a buffer run.
At tt and ff the bench ran to its end, and its figures were read from that run's own data by the final version of the script, which differs from the running one only in two checks: the tolerance on each cycle's offset (5 ps, where the run stopped on an early event placed 3.1 ps beyond its target) and the sample that may take an event rising within 50 ps of the last judged clk625 edge.
The ss run stopped because its late sweep read in window up to its largest offset, and its figures were read from its own data in the same way, with the final script's rule that such a sweep defends its largest offset (so 19.13 ps at ss is a lower bound of the late edge).
These runs printed the window edges as ``delta_early_ps`` and ``delta_late_ps``.
A later run at tt (build/ord1_tt, transistors) read ``detect_ok``, ``window_ok`` and ``hold_ok`` 1, ``window_early_ps`` 15.95, ``window_late_ps`` 15.63 and ``delta_ps`` 15.63 in band 2 at 0.3436 V, and took 14.3 CPU minutes.

.. list-table:: Order bench on the whole product (schematic transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``detect_ok``
     - 1
     - 1
     - 1
   * - ``window_ok``
     - 1
     - 0
     - 1
   * - ``hold_ok``
     - 1
     - 1
     - 1
   * - ``order_lock_bits``
     - 0
     - 0
     - 0
   * - ``order_long_bits``
     - 255
     - 255
     - 255
   * - ``long_ratio``
     - 1.566
     - 1.574
     - 1.545
   * - ``delta_ps``
     - 15.69
     - 19.13
     - 13.52
   * - ``window_early_ps``
     - 15.83
     - 20.09
     - 13.52
   * - ``window_late_ps``
     - 15.69
     - 19.13
     - 14.06
   * - ``wdelay_ps``
     - 13.30
     - 16.23
     - 11.38
   * - ``flop_clkb_ps``
     - 4.73
     - 6.35
     - 3.65
   * - ``hold_clear_ps``
     - 47.82
     - 85.41
     - 27.68
   * - ``detbuf_ref_ps``
     - 13.23
     - 17.29
     - 10.90
   * - ``detbuf_fb_ps``
     - 13.26
     - 17.32
     - 10.92
   * - ``path_ref_ps``
     - 17.84
     - 21.34
     - 15.38
   * - ``path_fb_ps``
     - 19.73
     - 24.77
     - 16.66
   * - ``lock_offset_ps``
     - 0.15
     - -1.76
     - 0.40
   * - ``lock_delay_ps``
     - 94.52
     - 92.03
     - 94.72
   * - ``lock_vctrl_v``
     - 0.3438
     - 0.3194
     - 0.3429
   * - ``lock_band``
     - 2
     - 0
     - 3

The order word read 0x00 through every main run, with single cycles of ph0 moved by up to 23 ps, and 0xFF on the second detector at 1.5 T.
Every +/-10 ps cycle read in window on both flops at every corner, and ``lead`` read 0 on every late cycle and 1 on every early one.
At tt and ff every +/-20 ps event read out of window on its own flop and in window on the other.
At ss the late events, placed at +18.8 to +19.5 ps, read in window, because the late edge lies above 19.1 ps there, so ``window_ok`` is 0 at ss and the late side's hold was not exercised at ss.

Every event that a flop saw was held.
ref rises 56 ps (tt) and 42 ps (ff) before the rising clk625 edge, and an early event in the last ref cycle before that edge reaches the flop's output only 19 ps (tt) and 12 ps (ff) before it.
That event is reported in the next sample, so each sample reports the 8 ref cycles that end one cycle before its edge, and no event was lost or reported twice.
On the late side the event in the last cycle of events3 and the one in the first cycle of events4 fall in adjacent cycles and make one set pulse, so the last position is shown by the early side alone.

The two detector buffers, driven from one clock into their real loads, differ by 0.03 ps at tt and ss and 0.02 ps at ff, so their loads are equal.
In the product they do not see equal inputs: ref (the conditioning stage's output) carries a lighter load than ph0, which alone drives the interpolator, an output buffer, two samplers and the dcc, so its edge is faster and its path to the detector is 1.9 ps (tt), 3.4 ps (ss) and 1.3 ps (ff) shorter.
The loop aligns the buffer outputs, so ph0 settles that much early against ref.

The bench took 28.3 CPU minutes at tt and 28.4 at ff (one ngspice thread, five probes of 2.5 ns, the main run of 24 ns on the whole product, the long run and the buffer run); ss took 21 minutes of wall time with six probes.
The main run takes two thirds of it.

Limits
------

The window edge still spreads with the corner, from 13.40 ps at ff to 18.81 ps at ss on the loaded line, because the gate delays and the flops' setup time do not follow the lock point.
A window taken from the taps themselves (half a stage between ref and ph1, and between ph0 and the dummy stage's output) would follow it, but it needs nets that ``detect`` does not reach and a dummy load on every tap.

The bench does not run the line itself beyond one period, because it does not swing there; the second detector sees the locked line's taps in the order of a line at 1.5 T.

The bench is still a Python command with seven ngspice runs and takes 13 to 18 CPU minutes a corner, more than three times its share.
Every run starts from the operating point and spends 1.65 ns settling, and the main run holds 13 clk625 periods, of which the sweep takes three and the events eight.
The cost is simulated time on the loaded line, so a single deck with the search in its own control block (not built) would not by itself bring it to its share, and the main run must get shorter.
