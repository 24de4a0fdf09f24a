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

The ``pfdcp`` bench is a plain ngspice deck (``benches/pfdcp.sp``) whose post script (``benches/pfdcp_post.py``) reads the deck's log and wave files and prints the figures. It runs the cells as transistors from their schematics, with the estimated wire load on every inner net. Both clocks come from pulse sources with 15 ps edges through 500 ohm into the product's detector buffers (``detbuf``), whose outputs drive the detector, the retimer and the product's detector cell (``detect``, with its tap inputs and band bits held low), with 1 fF of route on each. The retimer enables the detector as in the product, with ``rel`` and ``lead`` each driven through two inverters. The pump's reference comes from the product's rbias, whose input is the vctrl under test, so the pump current follows vctrl as it does in the loop. The deck sets rshunt to 1 Gohm, because the flops of the detector cell have nodes with no DC path (failure note "No operating point with the detector cell").

A second copy of the pump and rbias, with ``cfilt`` on its vctrl, has its switches and force inputs on static sources and serves the DC points. The control block runs:

- DC sweeps of the held vctrl of the second pump over seven levels from 0.2 V to vdd - 0.2 V, with the up side on, the down side on, both on and both off.
- Operating points at the same levels with both sides off, for the headroom, and an AC point at 100 MHz at 0.2 V, vdd/2 and vdd - 0.2 V.
- A DC sweep of the held vctrl from 0.2 V to vdd in 5 mV steps with ``force_top`` on, then with ``force_mid`` on. The forced level is the one at which the holding source carries no current, by linear interpolation.
- 23 transients of 1.3 ns, one for each offset of ``fb`` against ``ref``: 0, ±5, ±20, ±50 and ±90 ps with vctrl held at vdd/2, and 0, ±5, ±50 and ±90 ps at 0.2 V and at vdd - 0.2 V. Each run starts from the operating point with the detector disabled and raises ``rel`` 10, 60, 110 or 160 ps after a ``ref`` edge (in turn from run to run), with ``lead`` set to the input that leads. The detector's first cycle falls at 0.7 ns, and the last two whole cycles are measured, with the current of the holding source integrated over each.

Every transient starts from its own operating point, so the pump does not carry the state of the previous offset, and the release of every run with an offset of 20 ps or more is judged. The 2 ps step ceiling is needed for the zero-charge offset (failure note "Detector sweep at a 4 ps step ceiling").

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

The figures below come from one run of the ``pfdcp`` deck at each corner (tt at 0.7 V and 25 C, ss at 0.665 V and 100 C, ff at 0.735 V and 0 C) on transistors from the schematics, with ``signoff sim`` (run folders build/pfd2_tt, build/pfd_ss and build/pfd_ff). The figure in parentheses is that of the earlier bench (``benches/pfdcp.py``) on the same netlists, which ran the sweeps as long transients with the offsets one after another, the forced levels as transients into ``cfilt`` and the releases in a transient of their own.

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
     - 19.7 (19.6)
     - 25.7 (25.6)
     - 15.7 (15.5)
   * - ``overlap_max_ps``
     - 25.3 (24.5)
     - 34.1 (33.1)
     - 19.6 (18.7)
   * - ``overlap_window_min_ps``
     - 15.9 (15.8)
     - 21.9 (21.8)
     - 12.2 (11.9)
   * - ``overlap_window_max_ps``
     - 27.4 (27.2)
     - 36.8 (36.6)
     - 21.4 (21.2)
   * - ``reset_loop_ps``
     - 46.2 (46.1)
     - 61.5 (61.4)
     - 36.8 (36.8)
   * - ``zero_offset_low_ps``
     - -0.40 (-0.51)
     - -0.72 (-0.685)
     - -0.00 (-0.181)
   * - ``zero_offset_mid_ps``
     - 0.49 (0.406)
     - -0.42 (-0.306)
     - 0.36 (0.575)
   * - ``zero_offset_high_ps``
     - 0.22 (0.364)
     - 0.39 (0.423)
     - 0.59 (0.658)
   * - ``zero_offset_ps``
     - 0.49 (-0.51)
     - -0.72 (-0.685)
     - 0.59 (0.658)
   * - ``cp_mismatch_pct``
     - 0.68 (0.691)
     - 1.49 (1.5)
     - 0.68 (0.683)
   * - ``cp_low_ua``
     - 18.8 (18.8)
     - 16.7 (16.7)
     - 24.4 (24.4)
   * - ``cp_mid_ua``
     - 41.8 (41.9)
     - 32.8 (32.8)
     - 59.8 (59.8)
   * - ``cp_high_ua``
     - 78.0 (78.0)
     - 54.5 (54.5)
     - 114.9 (114.9)
   * - ``cp_up_ua``
     - 45.0 (45.4)
     - 36.8 (36.7)
     - 63.6 (63.8)
   * - ``cp_dn_ua``
     - 46.7 (45.8)
     - 37.9 (36.7)
     - 65.7 (63.0)
   * - ``cp_slope_mismatch_pct``
     - 13.1 (14.3)
     - 10.7 (11.3)
     - 12.7 (12.8)
   * - ``tail_headroom_mv``
     - 16.6 (16.6)
     - 36.4 (36.4)
     - 12.2 (12.2)
   * - ``source_headroom_mv``
     - 25.3 (23.8)
     - -6.1 (-8.66)
     - 33.2 (31.8)
   * - ``leak_offset_ps``
     - 0.0156 (0.0099)
     - 0.0983 (0.125)
     - 0.0143 (0.00484)
   * - ``cf_min_ff``
     - 90.4 (90.4)
     - 77.5 (77.5)
     - 111.9 (111.9)
   * - ``cf_mid_ff``
     - 104.0 (104.0)
     - 85.9 (85.9)
     - 133.7 (133.7)
   * - ``cf_max_ff``
     - 104.0 (104.0)
     - 85.9 (85.9)
     - 133.7 (133.7)
   * - ``force_top_v``
     - 0.500 (0.5)
     - 0.472 (0.472)
     - 0.526 (0.526)
   * - ``force_error_mv``
     - -0.4 (-0.317)
     - 7.1 (7.17)
     - -9.2 (-9.22)
   * - ``force_mid_v``
     - 0.355 (0.355)
     - 0.337 (0.337)
     - 0.373 (0.373)
   * - ``force_mid_error_mv``
     - 4.8 (4.79)
     - 4.3 (4.31)
     - 5.6 (5.64)
   * - ``retime_ok``
     - 1 (1)
     - 1 (1)
     - 1 (1)
   * - ``cpu_min``
     - 4.8
     - 4.8
     - 4.9

Every row holds at the three corners with the deck. Against the earlier bench, the zero-charge offsets agree within 0.25 ps, the overlaps within 1.1 ps (the deck's largest overlap is about 1 ps higher at every corner, and 34.1 ps at ss leaves 0.9 ps to the 35 ps limit), the reset loop within 0.1 ps, the DC mismatch within 0.02 points, the forced levels within 0.1 mV and the tail headroom within 0.05 mV. The leakage offset differs by up to 0.03 ps, because the deck's DC points carry the 1 Gohm shunts (failure note "Pump operating points without the shunts"). The zero-charge offset stays within 0.75 ps over the window at every corner, and its worst point is -0.72 ps at 0.2 V at ss. The capacitance on vctrl includes the pump's and rbias's inputs and the route.

The deck took 4.8, 4.8 and 4.9 CPU minutes at tt, ss and ff with the machine at a load of 8 to 9, against 11.7 to 13 minutes for the earlier bench on a similar load. About a tenth of it is the DC section and the rest the 23 transients. On the current revision the deck took 4.53, 4.22 and 4.33 CPU minutes at tt, ss and ff at a load of 7 to 9 (runs build/h_rxpf/old_pfdcp_tt, old_pfdcp_ss and old_pfdcp_ff), against a share of 3, and gave the figures of the table within 0.03 ps and 0.1 mV. KLU and shorter offset runs were tried and not kept (failure notes "KLU did not shorten the pfdcp deck" and "Shorter offset runs moved the detector figures"). The transients evaluate the detector cell's order samplers and window holds and the static pump at every step, although none of them moves, so the deck can reach its share only with a smaller circuit in its transients.

Limitations
-----------

The zero-charge offset is centred by the width of the down dump switch, which trims a term that grows towards the top of the window, and by the detector's up-side drivers. Both were set at the three corners with the nominal wire load, and the bench has no mismatch samples, so the random part of the offset is not included.

The currents taken from the charge slopes between 50 and 90 ps of offset differ by 10 to 13%, far more than the DC mismatch (11 to 14% in the earlier bench, whose sweeps ran the offsets one after another). In development sweeps ``dump`` drifted by up to 27 mV from vctrl over a group of one-sided pulses of 50 to 90 ps (tt, transistors), and every run of the deck measures its third and fourth cycles of such pulses. This slows acquisition from a large error but does not move the lock point, and the model takes the measured charge curve as it is. At ss the main up source is 9 mV short of saturation at the top of the window, where the replica still matches the currents. The replica loop's response to a ramp of vctrl was not run again after the amplifier's tail went from 4 fins to 1.

The overlap at vdd/2 is 15.5 ps at ff, close to its 15 ps floor, and 11.9 ps in the sweep at 0.2 V there. The retimer was released with ``fb`` and ``ref`` 20, 50 and 90 ps apart, and each run takes one of the four release phases in turn, so not every pairing of offset and phase is run. With every wire load doubled, development sweeps at ss read a zero-charge offset of -1.9 ps at 0.2 V and -1.0 ps at vdd/2, against -0.69 ps at 0.2 V with the nominal load, and an overlap of 35 to 42 ps (transistors). Both would leave their limits if the wires turn out twice as heavy as estimated. None of the cells has been run at the crossed corners.
