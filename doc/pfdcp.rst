Phase detector and charge pump
==============================

The loop compares the rising edges of ``ref`` and ``fb`` (ph0), each taken through its detector buffer, in a dynamic tri-state phase-frequency detector (``pfd``). Its outputs drive a steering charge pump (``cp``) that integrates onto the loop filter (``cfilt``). A release retimer (``retime``) enables the detector so that the first edge it sees comes from the leading input. The pump current is mirrored from the replica bias (``rbias``), so it follows vctrl and the corner, and the filter is a MOS capacitor whose value follows the corner in the same direction.

Phase detector
--------------

Each side of the detector is a true single-phase stage with its own enable. The precharge node ``x`` is pulled up through three series PMOS devices, gated by the input, the reset and the inverted enable, so it can charge only while the input is low. A rising input then discharges the output node ``y`` through a two-high NMOS stack, which sets the output. ``y`` is pulled up again only by the reset, so the output stays high after the input falls, and an output pulse can outlast half a period. That is what lets the detector honour every edge at offsets up to 0.45 T.

The reset is a NOR of the two ``y`` nodes. It pulls both ``x`` nodes low, which returns both ``y`` nodes high. An input that is still high when the reset ends cannot set its side again, because ``x`` stays low until that input has fallen. The overlap of ``up`` and ``dn`` is the delay of this loop and is set by the two-fin series PMOS of the NOR and the rvt pull-down on ``x``.

A low enable pulls ``x`` low and holds ``y`` high through static devices, so the output stays at 0 and the input's edges are ignored for as long as the enable is low. With both enables low every node of the detector is static.

Each output leaves a first inverter and reaches the pump twice: through a second inverter (``upb``, ``dnb``) and through a one-fin pass gate (``up``, ``dn``). On the down side the pass gate's delay matches the inverter's to within 1.5 ps (``dn`` rises 1.4 ps before ``dnb`` falls at tt in a run of the earlier pfdcp bench, transistors). The up side drives switches of 20 fins, so its two inverters are 7 and 6 fins, and the pull-down of 6 fins in both was chosen to put the zero-charge offset near zero at vdd/2. ``up`` then rises about 6 ps after ``upb`` falls and falls about 5 ps after ``upb`` rises at tt, because the one-fin pass gate drives the 20-fin dump switch. The cell has 36 transistors.

Release retimer
---------------

``rel`` low clears both enables asynchronously. When ``rel`` rises it is taken by a first clock and then by a second. With ``lead`` = 1 the first clock is ``fb`` and the second is ``ref``, so the enables rise just after a ``ref`` rising edge and the next edge to reach the detector is a ``fb`` edge. With ``lead`` = 0 the clocks are swapped. Each flop is a set-only dynamic stage of the same kind as a detector side, with the previous stage's inverted output as its clear, and transmission gates select the clocks. Because a detector side needs its input to be low before it can be set, the edge that raised the enables is never seen by the detector. ``lead`` must be static while ``rel`` rises. The cell has 28 transistors.

Charge pump
-----------

The down source is an nmos_rvt of 16 fins and 42 nm on ``vbcp``, four times the bias diode in rbias, so the pump current is four times the reference current at the actual level of vctrl. The up source is a pmos_slvt of 48 fins whose gate ``vbup`` is set by an amplifier. A quarter-scale replica of both sources, with closed switches of the main switches' flavour and a quarter of their fins, drives the node ``rep``, and the amplifier holds ``rep`` at vctrl. The up current then equals the down current at the actual level of vctrl over the whole window from 0.2 V to vdd - 0.2 V. A 200 fF capacitor from ``vbup`` to vdd sets the dominant pole of the replica loop.

Both sources run all the time. ``upb`` and ``dn`` switch them onto vctrl, and ``up`` and ``dnb`` steer them into the node ``dump`` while they are idle. A follower holds ``dump`` at vctrl and a 500 fF capacitor absorbs the idle current of one side while the other pumps. The up switches are pmos_slvt of 20 fins, because at the bottom of the window they run saturated and their common source swings further at each hand-over than the down pair's does. The down switch onto vctrl is an nmos_slvt of 8 fins and the down dump switch has 16. The wider dump switch trims the down side's charge in two ways. The down source's drain (``dsrc``) idles higher than it sits while pumping, so it gives back charge at the start of each down pulse, and the heavier load on ``dnb`` makes the dump switch hand over 1.3 to 2.2 ps later than it would with 8 fins (tt, waveforms of the earlier pfdcp bench, transistors). The trim is largest at mid-window and at the top, where the down switches run saturated, and it centres the zero-charge offset over the window (failure note "Zero-charge offset over the window").

The amplifier has an nmos_slvt input pair of 64 fins with a tail of 1 fin on ``vbcp`` and a pmos_slvt mirror load, which leaves room for ``vbup`` at the top of the window. The follower has two stages. Its input pair of 128 fins, with a tail of 4 fins on ``vbcp``, compares ``dump`` with vctrl and drives a pmos_slvt mirror, whose output ``bout`` sets the gate of a 16-fin pmos_slvt source into ``dump``. A 4-fin sink on ``vbcp`` draws the tail's current from ``dump``, so the source runs at twice the current of the mirror's diode with twice its fins, and ``bout`` sits at the diode's level ``bmid``. Both input devices and both mirror devices then see equal drain voltages, so their output conductance leaves no systematic offset. A 50 kohm resistor from ``bout`` to ``bmid`` carries no current when the follower is balanced and lowers the gain of its first stage, so the loop through the 500 fF capacitor stays damped. An input pair with its gate at 0.2 V leaves its tail almost no room, so both pairs are wide and run in deep weak inversion, and the tails are small.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset of ``dump`` at 0.2 V (mV)
     - at vdd/2 (mV)
     - at vdd - 0.2 V (mV)
     - Impedance peak on ``dump`` (ratio to its capacitor)
   * - tt
     - +0.20
     - -0.22
     - -1.62
     - 1.09
   * - ss
     - +1.41
     - +0.11
     - -2.93
     - 1.04
   * - ff
     - +0.10
     - -0.22
     - -1.51
     - 1.16

The offsets are DC operating points of the pump and rbias with both sides idle, and the peaks come from an AC analysis of the same circuit at 0.2 V, vdd/2 and vdd - 0.2 V (development runs of the pump and rbias alone, transistors). The offset is largest at the top of the window, where the idle down current exceeds the up current by up to 2.9% (ss) and the follower supplies the difference.

``force_top`` connects a divider of 4.6 kohm and 12 kohm between vdd and ground to vctrl, and ``force_mid`` a divider of two 8 kohm resistors, each through one PMOS and one NMOS switch. Both levels are ratios of resistors, so they hold at every corner, and each divider draws about 40 uA while it is connected. The switches are rvt, because lvt switches let 30 nA into vctrl at ss while the dividers were off. The logic asserts at most one of the two inputs at a time.

Loop filter and loop gain
-------------------------

``cfilt`` is an nmos_slvt of 512 fins with its channel on vss and a pmos_slvt of 512 fins with its channel on vdd, both with their gates on vctrl. The NMOS is weak at the bottom of the window and the PMOS at the top, so the sum falls by at most 17% from its peak over the window. Its value follows the process corner in the same direction as the pump current, which an ideal capacitor scaled by cap_scale would not. The loop gain per reference cycle is a = K_DL · I_cp / C_f.

.. list-table::
   :header-rows: 1

   * - Corner
     - K_DL (ns/V)
     - I_cp (uA)
     - C_f (fF)
     - a
   * - tt
     - 0.339
     - 40.3
     - 103.8
     - 0.132
   * - ss
     - 0.230
     - 35.1
     - 85.8
     - 0.094
   * - ff
     - 0.306
     - 64.0
     - 133.3
     - 0.147

K_DL is the line bench's ``kdl_ns_per_v`` at the vctrl where the line holds 100 ps in the band nearest mid-window (0.343 V, 0.346 V and 0.380 V, from runs of the line bench at each corner on transistors, made before the band loads and the stages were redrawn). I_cp is the pump's DC up current at that vctrl and C_f the capacitance on vctrl there (filter, pump and rbias inputs, route), both interpolated from runs of the earlier ``pfdcp`` bench. All three values of a lie inside the design window of 0.07 to 0.22. An ideal 100 fF scaled by cap_scale would give 0.136, 0.067 and 0.245 with the same K_DL and I_cp, below the window at ss and above it at ff, because the pump current rises as res_scale falls while such a capacitor shrinks with cap_scale. The model bench fits a from its own runs at each corner, and the figures here must be taken again once the line's lock points move.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Cell
     - Port order
     - Notes
   * - ``pfd``
     - ref fb en_ref en_fb up upb dn dnb vdd vss
     - ``ref`` and ``fb`` come from the matched detector buffers. ``up`` and ``dn`` are active high, ``upb`` and ``dnb`` their complements.
   * - ``retime``
     - ref fb rel lead en_ref en_fb vdd vss
     - ``rel`` low clears both enables. ``lead`` = 1 when ph0 leads.
   * - ``cp``
     - up upb dn dnb vbcp force_top force_mid vctrl vdd vss
     - ``vbcp`` is the gate of the bias diode in rbias. ``force_top`` and ``force_mid`` are active high.
   * - ``cfilt``
     - vctrl vdd vss
     - MOS capacitor.

Testbench
---------

The ``pfdcp`` bench is a plain ngspice deck (``benches/pfdcp.sp``) whose post script (``benches/pfdcp_post.py``) reads the deck's log and wave files and prints the figures. It runs the cells as transistors from their schematics, with the estimated wire load on every inner net. Both clocks are 5 GHz trapezoids with 15 ps edges from behavioural sources, through 500 ohm into the product's detector buffers (``detbuf``), whose outputs drive the detector, the retimer and the product's detector cell (``detect``, with its tap inputs and band bits held low), with 1 fF of route on each. The retimer enables the detector as in the product, with ``rel`` and ``lead`` each driven through two inverters. The pump's reference comes from the product's rbias, whose input is the vctrl under test, so the pump current follows vctrl as it does in the loop. The deck sets rshunt to 1 Gohm, because the flops of the detector cell have nodes with no DC path (failure note "No operating point with the detector cell").

A second copy of the pump and rbias, with ``cfilt`` on its vctrl, has its switches and force inputs on static sources and serves the DC points. The control block runs:

- DC sweeps of the held vctrl of the second pump over seven levels from 0.2 V to vdd - 0.2 V, with the up side on, the down side on, both on and both off.
- Operating points at the same levels with both sides off, for the headroom, and an AC point at 100 MHz at 0.2 V, vdd/2 and vdd - 0.2 V.
- A DC sweep of the held vctrl from 0.2 V to vdd in 5 mV steps with ``force_top`` on, then with ``force_mid`` on. The forced level is the one at which the holding source carries no current, by linear interpolation.
- 23 transients of 1.3 ns, one for each offset of ``fb`` against ``ref``: 0, ±5, ±20, ±50 and ±90 ps with vctrl held at vdd/2, and 0, ±5, ±50 and ±90 ps at 0.2 V and at vdd - 0.2 V. Each run starts from the operating point with the detector disabled and raises ``rel`` 10, 60, 110 or 160 ps after a ``ref`` edge (in turn from run to run), with ``lead`` set to the input that leads. The detector's first cycle falls at 0.7 ns, and the last two whole cycles are measured, with the current of the holding source integrated over each.

Every transient starts from its own operating point, so the pump does not carry the state of the previous offset, and the release of every run with an offset of 20 ps or more is judged. The 2 ps step ceiling is needed for the zero-charge offset (failure note "Detector sweep at a 4 ps step ceiling").

The clocks and ``rel`` are behavioural sources because a pulse source sets a breakpoint at each of its corners, eight a cycle here, and ngspice cuts the step to a tenth after each one. The transients then run at the 2 ps ceiling almost throughout (659 time points in a run of 1.3 ns, against 728 to 793 with pulse sources). A behavioural source's ``time`` holds the swept value during a DC sweep, so every behavioural source is multiplied by ``v(run)``, which the parameter ``running`` raises only after the DC section (failure note "Behavioural clocks broke the pfdcp deck's DC sweeps"). The circuit is still reloaded before each run, because an operating point sought from the previous run's end took twice the iterations (failure note "pfdcp runs without a reset").

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Figure
     - Definition
     - Row
   * - ``edges_ok``
     - 1 when every measured cycle of the three sweeps holds exactly one complete ``up`` pulse and one complete ``dn`` pulse
     - at least 1
   * - ``monotonic``
     - 1 when the net charge per cycle rises strictly with the offset in every sweep, is positive for every positive offset (``ref`` leading) and negative for every negative one
     - at least 1
   * - ``overlap_min_ps``, ``overlap_max_ps``
     - time with both ``up`` and ``dn`` above vdd/2, over every measured cycle of the sweep at vdd/2
     - 15 to 35
   * - ``overlap_window_min_ps``, ``overlap_window_max_ps``
     - the same over the three sweeps
     - none
   * - ``reset_loop_ps``
     - from the later input edge to the later output fall, at zero offset
     - at most 80
   * - ``zero_offset_low_ps``, ``zero_offset_mid_ps``, ``zero_offset_high_ps``
     - offset at which the net charge per cycle crosses zero, at 0.2 V, vdd/2 and vdd - 0.2 V
     - none
   * - ``zero_offset_ps``
     - the largest of the three in magnitude, with its sign
     - -1 to 1
   * - ``cp_mismatch_pct``
     - net DC current with both sides on, over the mean of the up and the down current, worst of the seven levels
     - at most 5
   * - ``cp_low_ua``, ``cp_mid_ua``, ``cp_high_ua``
     - DC up current at 0.2 V, vdd/2 and vdd - 0.2 V
     - none
   * - ``cp_up_ua``, ``cp_dn_ua``, ``cp_slope_mismatch_pct``
     - up and down currents from the charge slopes between 50 and 90 ps of offset in the sweep at vdd/2, and their difference, worst of the three sweeps
     - none
   * - ``tail_headroom_mv``
     - least Vds - Vdsat (the model's vdssat) of the amplifier's and the follower's tails over the seven levels, both sides off
     - at least 0
   * - ``source_headroom_mv``
     - the same for the main up and down sources
     - none
   * - ``leak_offset_ps``
     - idle current into vctrl times the period over the up current, worst of the seven levels
     - none
   * - ``cf_min_ff``, ``cf_mid_ff``, ``cf_max_ff``
     - capacitance on vctrl at 100 MHz with the pump idle, over the seven levels and at vdd/2
     - none
   * - ``force_top_v``, ``force_error_mv``
     - the level that ``force_top`` holds on vctrl, and its distance from vdd - 0.2 V
     - error within 30 mV
   * - ``force_mid_v``, ``force_mid_error_mv``
     - the same for ``force_mid`` and vdd/2
     - error within 30 mV
   * - ``retime_ok``, ``retime_cases``
     - 1 when the detector was quiet before each release and its first pulse after it came from the leading input, and the number of releases judged (14)
     - at least 1
   * - ``cpu_min``
     - CPU minutes of the ngspice process (user and system time), printed by ``benches/cpu.py`` from the end of the control block
     - none

Results
-------

The figures below come from one run of the ``pfdcp`` deck at each corner (tt at 0.7 V and 25 C, ss at 0.665 V and 100 C, ff at 0.735 V and 0 C) on transistors from the schematics, with ``signoff sim`` (runs build/runs/fin2_pfdcp_tt, build/runs/fin2_pfdcp_ss and build/runs/fin2_pfdcp_ff). The figure in parentheses is that of the previous deck, with pulse sources and a reset before every offset run, on the same netlists in the CI run of 44e6e0b (run folders build/signoff/lulvane/spec/pfdcp/tt, ss and ff of that clone).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - ``edges_ok``
     - 1 (1)
     - 1 (1)
     - 1 (1)
   * - ``monotonic``
     - 1 (1)
     - 1 (1)
     - 1 (1)
   * - ``overlap_min_ps``
     - 19.68 (19.68)
     - 25.73 (25.72)
     - 15.72 (15.71)
   * - ``overlap_max_ps``
     - 25.35 (25.35)
     - 34.11 (34.11)
     - 19.61 (19.60)
   * - ``overlap_window_min_ps``
     - 15.88 (15.88)
     - 21.93 (21.93)
     - 12.17 (12.17)
   * - ``overlap_window_max_ps``
     - 27.37 (27.38)
     - 36.81 (36.81)
     - 21.41 (21.41)
   * - ``reset_loop_ps``
     - 46.21 (46.21)
     - 61.49 (61.50)
     - 36.83 (36.84)
   * - ``zero_offset_low_ps``
     - -0.393 (-0.396)
     - -0.658 (-0.695)
     - 0.023 (0.009)
   * - ``zero_offset_mid_ps``
     - 0.469 (0.497)
     - -0.379 (-0.404)
     - 0.416 (0.377)
   * - ``zero_offset_high_ps``
     - 0.214 (0.221)
     - 0.386 (0.388)
     - 0.532 (0.589)
   * - ``zero_offset_ps``
     - 0.469 (0.497)
     - -0.658 (-0.695)
     - 0.532 (0.589)
   * - ``cp_mismatch_pct``
     - 0.682 (0.682)
     - 1.49 (1.49)
     - 0.676 (0.676)
   * - ``cp_low_ua``
     - 18.75 (18.75)
     - 16.69 (16.69)
     - 24.40 (24.40)
   * - ``cp_mid_ua``
     - 41.85 (41.85)
     - 32.76 (32.76)
     - 59.79 (59.79)
   * - ``cp_high_ua``
     - 77.96 (77.96)
     - 54.51 (54.51)
     - 114.87 (114.87)
   * - ``cp_up_ua``
     - 45.11 (44.98)
     - 36.77 (36.87)
     - 63.87 (63.68)
   * - ``cp_dn_ua``
     - 47.09 (46.65)
     - 37.97 (37.93)
     - 64.51 (65.67)
   * - ``cp_slope_mismatch_pct``
     - 12.99 (12.91)
     - 10.86 (10.50)
     - 12.15 (12.44)
   * - ``tail_headroom_mv``
     - 16.62 (16.62)
     - 36.41 (36.41)
     - 12.24 (12.24)
   * - ``source_headroom_mv``
     - 25.26 (25.26)
     - -6.13 (-6.13)
     - 33.17 (33.17)
   * - ``leak_offset_ps``
     - 0.016 (0.016)
     - 0.098 (0.098)
     - 0.014 (0.014)
   * - ``cf_min_ff``
     - 90.38 (90.38)
     - 77.48 (77.48)
     - 111.93 (111.93)
   * - ``cf_mid_ff``
     - 103.96 (103.96)
     - 85.93 (85.93)
     - 133.72 (133.72)
   * - ``cf_max_ff``
     - 103.96 (103.96)
     - 85.93 (85.93)
     - 133.72 (133.72)
   * - ``force_top_v``
     - 0.500 (0.500)
     - 0.472 (0.472)
     - 0.526 (0.526)
   * - ``force_error_mv``
     - -0.399 (-0.399)
     - 7.09 (7.09)
     - -9.22 (-9.22)
   * - ``force_mid_v``
     - 0.355 (0.355)
     - 0.337 (0.337)
     - 0.373 (0.373)
   * - ``force_mid_error_mv``
     - 4.82 (4.82)
     - 4.29 (4.29)
     - 5.63 (5.63)
   * - ``retime_ok``
     - 1 (1)
     - 1 (1)
     - 1 (1)
   * - ``cpu_min``
     - 3.43 (3.03)
     - 3.28 (3.42)
     - 2.90 (3.52)

Every row holds at the three corners. Against the previous deck the zero-charge offsets agree within 0.06 ps, the overlaps and the reset loop within 0.01 ps, and every DC figure is unchanged. The currents from the charge slopes move by up to 1.8% (``cp_dn_ua`` at ff) and their difference by up to 0.4 points, because each slope is taken from two reads 40 ps of offset apart. The zero-charge offset stays within 0.7 ps over the window at every corner, and its worst point is -0.66 ps at 0.2 V at ss. The capacitance on vctrl includes the pump's and rbias's inputs and the route.

The 23 transients hold 15157 time points in all at every corner against 18008 with pulse sources. A run of 1.3 ns took about 2300 Newton iterations against about 2650 (three offsets at tt, development runs in build/probe/pfd). The deck printed 3.43, 3.28 and 2.90 CPU minutes at tt, ss and ff with the machine at a load of 5 to 6, against 3.03, 3.43 and 3.52 in the CI run at a load of about 8. The CPU time of one deck varied by about a fifth between runs on this machine, and the previous deck took 3.68 minutes at tt on a similar load ten minutes earlier (build/probe/pair/old), so the deck saves about 7%. The transients evaluate the detector cell's order samplers and window holds and the static pump at every step, although none of them moves, so the deck can reach its share at every corner only with a smaller circuit in its transients. KLU and shorter offset runs were tried before and not kept (failure notes "KLU did not shorten the pfdcp deck" and "Shorter offset runs moved the detector figures").

Limitations
-----------

The zero-charge offset is centred by the width of the down dump switch, which trims a term that grows towards the top of the window, and by the detector's up-side drivers. Both were set at the three corners with the nominal wire load, and the bench has no mismatch samples, so the random part of the offset is not included.

The currents taken from the charge slopes between 50 and 90 ps of offset differ by 10 to 13%, far more than the DC mismatch (11 to 14% in the earlier bench, whose sweeps ran the offsets one after another). In development sweeps ``dump`` drifted by up to 27 mV from vctrl over a group of one-sided pulses of 50 to 90 ps (tt, transistors), and every run of the deck measures its third and fourth cycles of such pulses. This slows acquisition from a large error but does not move the lock point, and the model takes the measured charge curve as it is. At ss the main up source is 9 mV short of saturation at the top of the window, where the replica still matches the currents. The replica loop's response to a ramp of vctrl was not run again after the amplifier's tail went from 4 fins to 1.

The overlap at vdd/2 is 15.5 ps at ff, close to its 15 ps floor, and 11.9 ps in the sweep at 0.2 V there. The retimer was released with ``fb`` and ``ref`` 20, 50 and 90 ps apart, and each run takes one of the four release phases in turn, so not every pairing of offset and phase is run. With every wire load doubled, development sweeps at ss read a zero-charge offset of -1.9 ps at 0.2 V and -1.0 ps at vdd/2, against -0.69 ps at 0.2 V with the nominal load, and an overlap of 35 to 42 ps (transistors). Both would leave their limits if the wires turn out twice as heavy as estimated. None of the cells has been run at the crossed corners.
