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

The ``order`` bench is a plain ngspice deck (``benches/order.sp``) with a post script (``benches/order_post.py``).
It runs the detector on the loaded line (``benches/loaded_line.spice``), which instantiates the product's ``front`` (the receiver with the dcc held at its centre, the conditioning stage, the line and both biases, every detector buffer and dummy) together with ``detect`` and the logic's input buffer on each of its outputs, the interpolator and the output buffers with 10 fF each.
The detector buffers' outputs also drive the PFD and its enable retimer, as in the core, and the pump drives vctrl, which a source holds through 1 ohm, so the pump's charge flows into the source.
Only the filter is left out.
The PFD is disabled (``rel`` low) in the search reads, as the sequencer holds it during its search, and released on the ph0 side (``rel`` and ``lead_q`` high) in every run at the lock point.
clk625 comes from the product's divider (``div8``) on the receiver's clock and drives the logic's input buffer.
The forwarded clock is a pair of piecewise-linear sources of 200 mV peak differential with 37.5 ps ramps, each through 50 ohm, and the band, the interpolator code and the detector's controls come from sources through 100 ohm.

ngspice finds no operating point for the receiver and the line together unless the receiver's outputs are held, so every run holds them high (``.ic``) with the input at its common mode, and the input falls first.
The divider starts all low, and the deck reads from its first run the ref cycle after which clk625 first rises (cycle 3 at tt and ss, cycle 1 at ff).

The deck solves with KLU.
On a 15-cycle run of the same circuit at tt, KLU took the same 1786 time points and 7021 Newton iterations as Sparse for 1.31 against 1.62 CPU minutes (runs build/ordx/e2k_tt and build/ordx/e2s_tt).

Search
^^^^^^

The control block finds the operating point itself at every corner.
It first reads the pump's two force levels from the operating point of a 2 ps transient, with the source that holds vctrl let go through 1 Tohm and ``force_mid`` or ``force_top`` asserted.
A read then runs 6 input cycles from the operating point.
It gives ph0's offset at the detector buffers as the limit of cycles 3 to 5, extrapolated as a geometric series, and the early/late flop's output half a period after the last refd rise.
A line whose taps do not swing over 90% of vdd counts as late.

1. The band is chosen by the sequencer's rule: three binary steps for the slowest band in which the early/late flop reads ph0 early (``lead`` above vdd/2) with vctrl at the force_mid level, then band 0 at the force_mid and force_top levels when no band reads early.
2. A probe in that band at the vctrl that a delay gain of 0.3 ns/V gives from the band's own read, then a secant through both reads, sets vctrl for the lock-point run. A lock-point run that reads ph0 more than 1 ps from ref is repeated after another secant step. The lock-point run lasts 21 cycles and carries the placement reads below.

Placement
^^^^^^^^^

ph0 rises D after ref falls, so the high time of input cycle n - 1 sets ph0's offset in ref cycle n.
The receiver, the conditioning stage and the line do not pass a change of high time one for one, and the gain depends on its sign, its size and the cycles around it (see the failure notes).
The lock-point run therefore applies each pattern of the main run once after the settled cycles and reads what it gives:

.. list-table:: Placement reads in the lock-point run
   :header-rows: 1

   * - Ref cycles
     - High-time change
     - Used for
   * - 7 to 12
     - +10 and -10 ps in turn
     - the gain of the alternating +/-10 ps cycles (mean of cycles 9 to 12), also used for the sweep
   * - 14 and 18
     - +17 and +23 ps, single
     - the change that puts a single late event at +20 ps, interpolated
   * - 16 and 20
     - -17 and -23 ps, single
     - the change that puts a single early event at -20 ps, interpolated

The main run moves every cycle by the lock-point run's own offset, with its sign reversed, so that the cycles meant for 0 ps land there.
Every judged cycle of the main run must lie within 1 ps of its target, or ``window_ok`` is 0.
The lock offset still drifts by a few tenths of a picosecond over the main run, and a cycle that follows an event moves by up to 0.35 ps, so a tighter tolerance would fail runs whose events sit at their targets.

Main run
^^^^^^^^

The main run holds the lock point and moves ph0 cycle by cycle.
Its judged periods follow the rising clk625 edges of the product's divider, starting at the second edge (ref cycle 12 at tt and ss, 10 at ff):

.. list-table:: Main run, one row a clk625 period
   :header-rows: 1

   * - Period
     - ph0 minus ref in the 8 ref cycles
     - Expected
   * - A
     - +20 ps in cycle 2 and -20 ps in cycle 7, 0 elsewhere
     - the late flop out of window in cycle 2 and the early flop in cycle 7, in window elsewhere
   * - B
     - +20 ps in cycle 7, 0 elsewhere
     - the late flop out of window in cycle 7
   * - C
     - -20 ps in cycle 2, 0 elsewhere
     - the early flop out of window in cycle 2
   * - in
     - 0, then +10 and -10 ps in turn, then 0
     - every flop in window, both holds 0

``lead`` must read 1 on every cycle 10 ps or more early and 0 on every cycle 10 ps or more late.
Each window event must be held in its own period's sample, or in the next when it rises within 50 ps of the sample edge, and period ``in`` must read 0 on both holds.
An event in the last cycle of a period normally reaches the hold just before the sample edge and is reported in the next sample, so the period after each cycle-7 event carries no event on that side, and each event is judged on its own.
The order word must be static at 0x00 over the judged periods.

The sweep takes 14 cycles around the judged periods (4 to 6 before them, the rest after), +m and -m in turn with 7 magnitudes per side from 1.25 to 1.52 times the window delay, 4.4% of it apart.
The window delay is the rising delay from refd to ``refdelayed`` in the lock-point run, and the edges lie 1.36 to 1.39 times it from ref at every corner.
Two cycles at 0 ps separate the sweep from period A.

A line beyond one period does not swing at 5 GHz (see the failure notes), but it would put ph[k] where the locked line puts ph[3k mod 8].
Eight more ``osamp`` cells, each with the logic's input buffer on its output, watch the phase outputs (``out0`` to ``out7``) in that order, so that the taps keep the product's loads.
Sampler k is clocked by out[3k mod 8] and samples out[3(k+2) mod 8], and the eight must read 0xFF over the judged periods.
``long_ratio`` is three times the locked line delay over T.

Window edges
^^^^^^^^^^^^

The early (late) edge is the offset of fbd's rise from the nearest refd rise (fbd minus refd, the detector buffers' outputs) at which the early (late) window flop's output, half a period after its own clock edge (refd for the early flop, fbd for the late flop), crosses vdd/2, on taps loaded as in the product, with the dcc held.
Ordered by offset, the sweep's outputs on each side must cross vdd/2 exactly once, upwards and inside the sweep, or the bench fails.
The edge is interpolated linearly in the output level between the two cycles on either side of the crossing.

The C2MOS flop does not regenerate, so its output rises through levels that are neither rail over about 1 ps of offset (0.17 V at -16.49 ps and 0.56 V at -17.04 ps at tt).
What the logic sees is whether the hold sets, and the hold sets within that range.
In run build/ordx/e1_tt (tt, band 3 at 0.3393 V, transistors), single events one per clk625 period set the early hold at -17.04 ps and not at -16.49 ps, and the late hold at +16.96 ps (0.48 V) and not at +16.46 ps (0.12 V), while the vdd/2 crossings lay at -16.74 and +16.78 ps.
In the same run alternating +/-m cycles, a monotonic ramp on each side and single events gave crossings within 0.12 ps of one another, so the edge does not depend on the cycles around it.

The per-cycle reads that judge ``window_ok`` still need an output within 30% of a rail, because an undecided output may or may not set the hold.

Figures
^^^^^^^

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``detect_ok``
     - 1 when the order word reads 0x00 and the samplers on the outputs read 0xFF over the judged periods, with ``long_ratio`` between 1 and 2 and every tap at full swing
   * - ``window_ok``
     - 1 when every judged cycle lies within 1 ps of its target and reads as expected on the early flop, the late flop and ``lead``
   * - ``hold_ok``
     - 1 when every window event is held and no period without one reads 1
   * - ``delta_ps``
     - the smaller of ``window_early_ps`` and ``window_late_ps``
   * - ``window_early_ps``, ``window_late_ps``
     - the window edges defined above (vdd/2 crossings)
   * - ``placement_error_ps``
     - the largest distance of a judged cycle from its target
   * - ``ref_lead_ps``
     - ``path_fb_ps`` minus ``path_ref_ps``: how much earlier ref's detector buffer output rises than ph0's for a common edge
   * - ``path_ref_ps``, ``path_fb_ps``
     - rising delays from ref to refd and from ph0 to fbd in period ``in``
   * - ``wdelay_ps``
     - delay of the ref-side ``wdelay`` in period ``in`` (mean of rise and fall)
   * - ``flop_clkb_ps``, ``hold_clear_ps``
     - the early flop's clock inverter delay and the hold's clear width, as the sizing of ``osamp`` and ``whold`` assumes them
   * - ``lock_offset_ps``, ``lock_delay_ps``, ``lock_vctrl_v``, ``lock_band``
     - the mean offset of the judged 0 ps cycles, the line delay in period ``in``, and the operating point found
   * - ``order_lock_bits``, ``order_long_bits``, ``long_ratio``
     - the two order words and the ratio above
   * - ``cpu_min``
     - CPU minutes of the deck's ngspice process

Results
-------

The figures come from the ``order`` deck on the loaded line with schematic transistors (leaf netlists with 0.15 fF on every inner net), run once at each corner with ``signoff sim`` (runs build/ordx/f2_tt, build/ordx/f2_ss and build/ordx/f2_ff).
The previous deck's figures come from the CI run of 44e6e0b, whose cell netlists are the same as this revision's.

.. list-table:: Previous deck against this deck on the same netlists (schematic transistors)
   :header-rows: 1

   * - Figure
     - tt, previous
     - tt, this deck
     - ss, previous
     - ss, this deck
     - ff, previous
     - ff, this deck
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
     - 0
     - 1
     - 1
   * - ``hold_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``order_lock_bits``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``order_long_bits``
     - 255
     - 255
     - 255
     - 255
     - 255
     - 255
   * - ``long_ratio``
     - 1.530
     - 1.527
     - 1.515
     - 1.540
     - 1.527
     - 1.525
   * - ``delta_ps``
     - 15.50
     - 16.29
     - 18.88
     - 20.08
     - 13.92
     - 14.41
   * - ``window_early_ps``
     - 15.50
     - 16.29
     - 19.23
     - 20.21
     - 14.12
     - 14.42
   * - ``window_late_ps``
     - 15.71
     - 16.45
     - 18.88
     - 20.08
     - 13.92
     - 14.41
   * - ``placement_error_ps``
     - 0.38
     - 0.35
     - 0.32
     - 0.37
     - 0.40
     - 0.39
   * - ``wdelay_ps``
     - 12.54
     - 13.05
     - 15.38
     - 16.08
     - 10.87
     - 11.30
   * - ``flop_clkb_ps``
     - 4.31
     - 4.70
     - 5.83
     - 6.34
     - 3.31
     - 3.59
   * - ``hold_clear_ps``
     - 47.92
     - 47.91
     - 85.49
     - 85.60
     - 27.73
     - 27.74
   * - ``path_ref_ps``
     - 19.65
     - 20.99
     - 23.88
     - 25.85
     - 16.64
     - 17.76
   * - ``path_fb_ps``
     - 19.64
     - 21.03
     - 23.89
     - 25.91
     - 16.59
     - 17.75
   * - ``ref_lead_ps``
     - -0.01
     - 0.05
     - 0.01
     - 0.05
     - -0.05
     - -0.01
   * - ``lock_offset_ps``
     - 0.04
     - -0.02
     - -0.15
     - -0.01
     - 0.05
     - -0.00
   * - ``lock_delay_ps``
     - 101.97
     - 101.81
     - 101.02
     - 102.67
     - 101.82
     - 101.65
   * - ``lock_vctrl_v``
     - 0.3393
     - 0.3160
     - 0.3215
     - 0.2852
     - 0.3624
     - 0.3391
   * - ``lock_band``
     - 3
     - 2
     - 1
     - 0
     - 5
     - 4
   * - ``cpu_min``
     - 10.47
     - 9.63
     - 14.18
     - 11.26
     - 10.47
     - 10.84

The order word read 0x00 and the samplers on the phase outputs read 0xFF over the judged periods at every corner.
The deck now locks in the band that the sequencer chooses (bands 2, 0 and 4, as in the model bench), where the previous deck locked one band slower.
At tt and ff every single event read out of window on its own flop and in window on the other, every +/-10 ps cycle read in window on both, ``lead`` read 1 on every early cycle and 0 on every late one, every event was held, and period ``in`` read 0 on both holds.
The judged cycles lay within 0.35, 0.37 and 0.39 ps of their targets at tt, ss and ff.

The detector buffers' delays grew by about 1.1 to 2.0 ps with the PFD and the retimer on their outputs, and ref's buffer output still rises within 0.05 ps of ph0's for a common edge.

Edges against the model bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table:: Window edges, early / late (ps, schematic transistors)
   :header-rows: 1

   * - Corner
     - this deck
     - model bench, CI run
     - previous deck, CI run
     - previous deck's waveforms at vdd/2
   * - tt
     - 16.29 / 16.45
     - 16.98 / 16.51
     - 15.50 / 15.71
     - 16.12 / 16.23
   * - ss
     - 20.21 / 20.08
     - 20.16 / 20.14
     - 19.23 / 18.88
     - 19.75 / 19.92
   * - ff
     - 14.42 / 14.41
     - 14.25 / 14.35
     - 14.12 / 13.92
     - 14.35 / 14.18

The deck's edges agree with the model bench's within 1 ps at every corner.
The previous deck's edges lay up to 1.48 ps below the model bench's.
At tt, 0.62 ps of that came from reading the edge as the last swept offset under 30% of vdd, and about 0.7 ps from the PFD and retimer that its detector buffers did not drive (see the failure note on the window reading).
The model bench reads its edges as the midpoint between two sweep cycles about 1.3 to 1.4 ps of offset apart, so its own figures carry up to about 0.7 ps of that step.

CPU time
--------

The deck took 9.63, 11.26 and 10.84 CPU minutes at tt, ss and ff, against 10.47, 14.18 and 10.47 for the previous deck in the CI run of 44e6e0b, and against the plan's share of 4.
A second run of the same deck at ff (build/ordx/f3_ff) printed the same figures in 9.34 CPU minutes against 10.84, with the shared machine at a load of about 5.5 against 8, so these CPU figures carry a spread of about 15% from the machine's load.
Three changes cut it:

- KLU in place of Sparse saves a fifth of every run at the same time points.
- A 6-cycle probe before the lock-point run makes its secant land within 1 ps, where the previous deck repeated the 21-cycle lock-point run whenever its first guess of the delay gain missed. At tt the first guess missed by 1.10 ps, and the development run build/ordx/n1_tt took 11.69 CPU minutes without the probe against 10.73 for build/ordx/f1_tt with it, for the same lock point and the same figures.
- The sweep has 7 magnitudes a side at the same step instead of 10, because the edges lie 1.36 to 1.39 times the window delay from ref at every corner (runs build/ordx/f1_tt, build/ordx/f1_ss and build/ordx/f1_ff, with 10 magnitudes a side, gave the same edges within 0.04 ps).

The corrections in the failure notes add to it: the PFD, the retimer and the pump raise the deck from 949 to 1043 transistors, and the force levels take two operating points.

Almost all of the time is device evaluation.
In a 15-cycle run at tt, 89% of the transient time went to loading the matrix, at 119 time points a cycle (mostly set by the 2 ps ceiling) and 3.9 Newton iterations a time point, so a cycle of the loaded line costs 5 to 6 CPU seconds at tt and 17 to 35% more at ss.
The deck simulates 98 input cycles: three search reads of 6 cycles, the probe of 6, the lock-point run of 21 and the main run of 53 (four judged clk625 periods, 14 sweep cycles, and the settling before the first judged period, which holds 4 to 6 of the sweep cycles).
The share holds about 40 cycles at tt and 35 at ss.
It can be met only by dropping a judged period, the sweep or the placement reads, or by a coarser time step, and each of these drops a figure or measures it less accurately, so none was done.

Limits
------

The window edges still spread with the corner, because the gate delays and the flops' setup time do not follow the lock point.
At ss they lie at 20.21 / 20.08 ps, on the +/-20 ps at which single events must read out of window, so ``window_in`` is not met at ss (listed).
There the four events, placed at +20.11, -19.96, +20.29 and -19.83 ps, left the flops' outputs at 0.31, 0.29, 0.38 and 0.22 V.
The holds took none of the early ones, took the late event at +20.29 ps (0.38 V) and not the one at +20.11 ps (0.31 V), so the hold sets near vdd/2 at ss too.
A window taken from the taps themselves (half a stage between ref and ph1, and between ph0 and the dummy stage's output) would follow the lock point, but it needs nets that ``detect`` does not reach and a dummy load on every tap.

The search holds vctrl at the pump's force levels through the bench's source, not through the force dividers and the filter, so vctrl's ripple during the search reads differs from the product's.

The samplers of a line beyond one period see the output buffers' edges and not the taps' own, because a tap cannot carry them without changing its load in every run of the deck.
