Phase detector and charge pump
==============================

The loop compares the rising edges of ``ref`` and ``fb`` (ph0 through its detector buffer) in a dynamic tri-state phase-frequency detector (``pfd``). Its outputs drive a steering charge pump (``cp``) that integrates onto the loop filter (``cfilt``). A release retimer (``retime``) enables the detector so that the first edge it sees comes from the leading input.

Phase detector
--------------

Each side of the detector is a true single-phase stage with its own enable. The precharge node ``x`` is pulled up through three series PMOS devices, gated by the input, the reset and the inverted enable, so it can charge only while the input is low. A rising input then discharges the output node ``y`` through a two-high NMOS stack, which sets the output. ``y`` is pulled up again only by the reset, so the output stays high after the input falls, and an output pulse can outlast half a period. That is what lets the detector honour every edge at offsets up to 0.45 T.

The reset is a NOR of the two ``y`` nodes. It pulls both ``x`` nodes low, which returns both ``y`` nodes high. An input that is still high when the reset ends cannot set its side again, because ``x`` stays low until that input has fallen. The overlap of ``up`` and ``dn`` is the delay of this loop and is set by the two-fin series PMOS of the NOR and the rvt pull-down on ``x``.

A low enable pulls ``x`` low and holds ``y`` high through static devices, so the output stays at 0 and the input's edges are ignored for as long as the enable is low. With both enables low every node of the detector is static, which is also the state that a simulation must start from.

Each output leaves a first inverter and reaches the pump twice: through a second inverter (``upb``, ``dnb``) and through a one-fin pass gate whose delay matches it (``up``, ``dn``). All four pump gates therefore switch together, and the main and idle switches of each pump side hand over without a gap. The cell has 36 transistors. The four pass-gate devices are beyond the 30 of the plan, because without them the idle switches opened about 2 ps before the main switches closed and the net charge crossed zero at -3.2 ps.

Release retimer
---------------

``rel`` low clears both enables asynchronously. When ``rel`` rises it is taken by a first clock and then by a second. With ``lead`` = 1 the first clock is ``fb`` and the second is ``ref``, so the enables rise just after a ``ref`` rising edge and the next edge to reach the detector is a ``fb`` edge. With ``lead`` = 0 the clocks are swapped. Each flop is a set-only dynamic stage of the same kind as a detector side, with the previous stage's inverted output as its clear, and transmission gates select the clocks. Because a detector side needs its input to be low before it can be set, the edge that raised the enables is never seen by the detector. ``lead`` must be static while ``rel`` rises. The cell has 28 transistors.

Charge pump
-----------

The down source is an nmos_rvt of 16 fins and 42 nm on ``vbcp``, four times the bias diode of the replica bias, so it carries about 40 uA. The up source is a pmos_slvt of 24 fins whose gate ``vbup`` is set by an amplifier. A quarter-scale replica of both sources with closed switches drives the node ``rep``, and the amplifier holds ``rep`` at ``vctrl``. The up current then equals the down current at the actual level of ``vctrl`` over the whole window from 0.2 V to vdd - 0.2 V. The amplifier has an nmos_rvt input pair, which still works in weak inversion at 0.2 V and leaves room for its output at the top of the window. A 200 fF capacitor from ``vbup`` to vdd sets the dominant pole of the replica loop and holds the up gate against switch kicks. It was 1 pF in the bench runs below and was cut to 200 fF because the replica then took about 30 ns to follow vctrl in the loop (``doc/failures/cp-replica-settling.rst``). ``rep`` carries no added capacitance, so the replica needs almost no extra current to follow ``vctrl``, and the main up current does not move while ``vctrl`` ramps.

The amplifier works only once ``vctrl`` is inside the window. From ``vctrl`` = 0 V its output starts near vdd and slews at about 10 mV/ns, so the pump currents are right only about 30 ns after ``vctrl`` first reaches the window. The sequencer holds ``vctrl`` at the window top for far longer than that before the first release.

Both sources run all the time. ``upb`` and ``dn`` switch them onto ``vctrl``, and ``up`` and ``dnb`` steer them into the node ``dump`` while they are idle. A follower of 40 uA holds ``dump`` at ``vctrl`` and a 500 fF capacitor absorbs the idle current of one side while the other pumps. The source drains therefore stay near ``vctrl`` between pulses and share almost no charge with the filter. All four switches are slvt, so both sides turn on near mid-swing.

``force_top`` connects a divider of 4.6 kohm and 12 kohm between vdd and ground to ``vctrl`` through one PMOS and one NMOS switch. The divider draws about 40 uA while it is connected and nothing otherwise. The ratio puts ``vctrl`` within 13 mV of vdd - 0.2 V at every corner, and the Thevenin resistance of 3.3 kohm settles the 100 fF filter in under 3 ns. The cell has 24 transistors, two resistors and two capacitors. At tt it draws 76 uA from vdd when idle (DC operating point, transistors), most of it in the steered sources and the follower.

Loop filter
-----------

``cfilt`` is one capacitor of 100 fF scaled by ``cap_scale``. Its value is a placeholder until the loop gain is set from the measured delay gain of the line.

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
     - ``ref`` and ``fb`` come from the matched detector buffers. ``up`` and ``dn`` are active high, ``upb`` and ``dnb`` their complements, all timed for the pump.
   * - ``retime``
     - ref fb rel lead en_ref en_fb vdd vss
     - ``rel`` low clears both enables. ``lead`` = 1 when ph0 leads.
   * - ``cp``
     - up upb dn dnb vbcp force_top vctrl vdd vss
     - ``vbcp`` is the gate of the replica bias diode (nmos_rvt, 4 fins, 42 nm, about 10 uA). ``force_top`` is active high.
   * - ``cfilt``
     - vctrl vss
     - 100 fF times ``cap_scale``.

Testbench
---------

The ``pfdcp`` bench (``benches/pfdcp.py``) runs the cells as transistors from their schematics, with the estimated wire load on every inner net. Both clocks come from sources with 15 ps edges through 500 ohm into CMOS inverters of 4 + 4 fins, and the pump bias is the bias diode fed with 10 uA. Its runs are:

- An offset sweep with ``vctrl`` held at vdd/2 by a source whose current is integrated over each cycle. The offset of ``fb`` against ``ref`` takes 21 values from -90 ps to +90 ps, including 0 and +/-5 ps, for four cycles each, of which the last two are measured.
- The same sweep at 0.2 V and vdd - 0.2 V with the offsets -90, -50, -5, 0, 5, 50 and 90 ps.
- DC operating points of the pump at the three levels, with the up side on, the down side on and both on.
- The pump with ``force_top`` rising at 0.2 ns into ``cfilt`` from 0 V, with no source on ``vctrl``.
- Sixteen releases of ``retime`` driving ``pfd``: ``lead`` = 1 with ``fb`` 60 and 20 ps ahead, ``lead`` = 0 with ``ref`` 20 and 60 ps ahead, and ``rel`` rising 10, 60, 110 and 160 ps after a ``ref`` edge in each case.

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
   * - ``cp_mismatch_pct``
     - net DC current with both sides on, over the mean of the up and the down current, worst of the three levels
     - at most 5
   * - ``cp_static_ua``
     - DC up current at vdd/2
     - none
   * - ``cp_up_ua``, ``cp_dn_ua``
     - up and down currents from the charge slopes of the sweep at vdd/2
     - none
   * - ``cp_slope_mismatch_pct``
     - difference of the up and down currents taken from the charge slopes between 50 and 90 ps of offset, worst of the three sweeps
     - none
   * - ``zero_charge_offset_ps``
     - offset at which the net charge crosses zero, the largest of the three sweeps
     - none
   * - ``force_top_v``, ``force_error_mv``, ``force_settle_ns``
     - ``vctrl`` 6 ns after ``force_top`` rises, its distance from vdd - 0.2 V, and the time after which it stays within 10 mV of that value
     - error within 30 mV, settling under 3 ns
   * - ``retime_ok``
     - 1 when the first detector pulse after each of the 16 releases comes from the leading input
     - at least 1

Results
-------

The figures below come from the ``pfdcp`` bench on transistors from the schematics, one run at each corner (tt at 0.7 V and 25 C, ss at 0.665 V and 100 C, ff at 0.735 V and 0 C). A run takes about 4 minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``edges_ok``
     - 1
     - 1
     - 1
   * - ``monotonic``
     - 1
     - 1
     - 1
   * - ``overlap_min_ps``
     - 22.3
     - 29.6
     - 17.3
   * - ``overlap_max_ps``
     - 23.8
     - 33.0
     - 18.4
   * - ``overlap_window_min_ps``
     - 19.6
     - 27.2
     - 15.1
   * - ``overlap_window_max_ps``
     - 25.2
     - 35.1
     - 19.6
   * - ``reset_loop_ps``
     - 36.6
     - 49.6
     - 29.3
   * - ``cp_mismatch_pct``
     - 0.887
     - 3.30
     - 0.976
   * - ``cp_static_ua``
     - 39.2
     - 38.8
     - 39.6
   * - ``cp_slope_mismatch_pct``
     - 2.47
     - 2.95
     - 4.62
   * - ``cp_up_ua``
     - 41.8
     - 43.1
     - 41.4
   * - ``cp_dn_ua``
     - 42.7
     - 43.4
     - 42.2
   * - ``zero_charge_offset_ps``
     - -2.57
     - -1.96
     - -3.20
   * - ``force_top_v``
     - 0.496
     - 0.467
     - 0.522
   * - ``force_error_mv``
     - -4.48
     - 1.83
     - -13.0
   * - ``force_settle_ns``
     - 1.56
     - 2.30
     - 1.00
   * - ``retime_ok``
     - 1
     - 1
     - 1

Every row holds at the three corners. The overlap over the whole window reaches 35.1 ps in the sweep at 0.2 V at ss, because the pump switch gates load ``up`` and ``dn`` more when ``vctrl`` is low. The row is taken at vdd/2. Two-fin pass gates narrowed this spread to 30.9 to 33.7 ps at ss in a shorter sweep at 0.2 V, but moved the zero crossing at tt by about 1 ps, so they were not kept. The static mismatch is largest at the window top at ss, where the replica amplifier is near the end of its output range.

Limitations
-----------

The net charge crosses zero a few picoseconds from zero offset, most at 0.2 V, where the down source is close to its saturation edge. This offset adds directly to the static phase error and is not yet a row. The currents taken from long pulses differ by up to 4.6% at ff, more than the DC mismatch, because one-sided pulses pull the dump node away from ``vctrl``. The response to a ramp of ``vctrl`` was checked only in a development deck at tt, not in the bench. The retimer was run with ``fb`` and ``ref`` 20 and 60 ps apart only, and the bench has no mismatch samples. None of the cells has been run with doubled wire load or at the crossed corners yet.

Pump in the product
-------------------

With the 200 fF replica capacitor, the CI run of commit 2351ba5 on a fresh clone (``signoff run signoff/lulvane.toml``, transistors, schematic netlists) gives edges_ok, monotonic and retime_ok 1 at every corner, overlap 22.3 to 23.8 ps at tt, 29.6 to 33.0 ps at ss and 17.3 to 18.4 ps at ff, reset loop 36.6 / 49.6 / 29.3 ps, pump mismatch 0.89 / 3.30 / 0.98 % and force_top error -4.5 / 1.8 / -13.0 mV (tt / ss / ff).
