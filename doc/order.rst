Order samplers and lock-window detector
=======================================

The detector (``detect``) holds every transistor flop that the logic reads about the line: eight order samplers, the early/late flop that chooses the PFD's release side, and the two lock-window flops with their hold cells.
All eleven flops are the same cell (``osamp``), a positive-edge C2MOS master-slave flop with its own clock inverter.
Its output is driven while clk is high and held on the slave node while clk is low, so a flop that samples the same value every cycle gives a static level and never a return-to-zero pulse.

Order samplers
--------------

Sampler k takes ph[k] as clock and ph[(k+2) mod 8] as data.
With a stage delay of delta = D/4, the data edge follows the clock edge by 2 delta or by T/2 - 2 delta (modulo T) depending on the tap, and for 50% duty both forms read 0 exactly when 2 delta mod T lies in (0, T/2).
In lock (2 delta = 50 ps) every sampler reads 0 with 50 ps of margin on either side.
A line longer than one period and shorter than two (including the harmonic lock at 1.5 T) makes every sampler read 1.
The logic therefore expects ``order`` = 0x00 and treats any set bit as a wrong order.

Early/late and lock window
--------------------------

The detector works on ``ref`` and ``fb``, the outputs of the matched detector buffers on the reference and on ph0.
The early/late flop samples fb on the ref edge, so ``lead`` = 1 means that ph0 leads (D < T/2).
Its threshold carries the flop's setup time, so ph0 must lead by about 5 ps before ``lead`` reads 1.
In lock its data and clock edges nearly coincide and its output may be undecided, which is harmless because the logic reads it only before the PFD is released.

The window uses two ``wdelay`` cells (delay Delta) and two flops arranged as mirror images:

- the early flop samples fb delayed by Delta on the ref edge and reads 1 when ph0 is more than the window edge early,
- the late flop samples ref delayed by Delta on the fb edge and reads 1 when ph0 is more than the window edge late.

The late flop therefore samples the delayed ref on fb rather than fb on the delayed ref. Both forms test the same condition, but in the mirror form both flops see a delayed data edge against an undelayed clock, so the flop's setup time widens both sides of the window alike instead of moving its centre.
The window edge is the ``wdelay`` delay plus that setup time (about 5 ps at tt with the detector buffer's edges).
``wdelay`` is two low-threshold inverters of 4 and 5 fins, sized so that the edge lies between the 10 ps that must read in window and the 20 ps that must read out of window at every corner.

Window hold
-----------

Each window flop drives a ``whold`` cell, which holds any out-of-window cycle until the logic's next clk625 sample.
An event node is pulled low by ``set`` through a strong NMOS and is kept high by a weak keeper.
It is cleared by a weak PMOS stack only during a short pulse after each rising clk625 edge, between ckb falling and a slow copy of clk625 (``ckd``, with 2 fF) rising.
Because the set device is stronger than the clear stack, a set pulse that overlaps the clear survives it.
A C2MOS latch copies the inverted event node to ``q`` while clk625 is low and holds it while clk625 is high.

The timing that the logic relies on is exact in these terms:

- ``q`` is stable for the whole high half of clk625, so the logic may sample it with the rising clk625 edge anywhere in that half (clock insertion delay up to about 700 ps).
- ``q`` sampled after the rising edge at t(k) is 1 exactly when ``set`` was high at some time since the end of the previous clear, that is between t(k-1) + t_clear and t(k). An event that rises at t(k) itself may appear at t(k+1) instead.
- ``q`` changes only while clk625 is low. It rises when an event arrives in the low half, or at the falling edge for an event in the high half, and it falls at the falling edge when no event has arrived since the clear.
- An event that is still high on ``set`` when the clear ends is reported in the next period as well. No event is lost, because a set pulse lasts a whole reference period (about 200 ps) and the clear lasts about 50 ps.
- At power-up the event node may start low, so the first clk625 period can report a false event.

The clear times below were measured on the hold alone, driven by set pulses of 200 ps placed before, across, just after and well after the clk625 edges (schematic transistors, tt, not kept as a bench). Every pulse was reported at the next sample, and the pulse across the rising edge was reported in two periods.

.. list-table:: Hold timing after the rising clk625 edge
   :header-rows: 1

   * - Quantity
     - Value
   * - ckb falls (clear starts)
     - 8 ps
   * - ckd rises (clear ends, t_clear)
     - 56 ps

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
     - a, y, vdd, vss
     - 4 transistors
   * - ``whold``
     - set, clk625, q, vdd, vss
     - 14 transistors, 1 capacitor
   * - ``detect``
     - ref, fb, ph0 to ph7, clk625, order0 to order7, lead, win_early, win_late, vdd, vss
     - 11 ``osamp``, 2 ``wdelay``, 2 ``whold`` (146 transistors), 1 fF route on each inner net between cells

Testbench
---------

The ``order`` bench (``benches/order.py``) runs the detector on the delay line at tt, ss and ff.
The line's clock pair comes from pulse sources through 100 ohm and CMOS inverters, vctrl from a bench source into ``rbias``, and the band from tie levels.
Every tap carries the line's own loads, a detector buffer (the real one on ph0, a dummy elsewhere), 1 fF for the interpolator and output buffer inputs, and the detector's sampler inputs.
Each detector output is loaded with 1 fF of route and a logic gate input.

The bench first finds the lock point. It steps vctrl down in four levels from vdd - 0.15 V to 0.25 V in band 1 and moves to a faster or slower band until two neighbouring full-swing steps bracket D = T/2, then interpolates vctrl and the bias levels (vbn, vbp) there.
The detector's ref is a separate CMOS clock, so each case sets ph0's offset from ref by moving that clock rather than vctrl. The lock run measures the offset, and the other cases are placed from it and must lie within 3 ps of their target.
The operating point does not converge with the band loads, so every run starts from set node levels: the taps at the levels they hold while ckp is low and the bias at the interpolated levels.
The bias still settles for about a nanosecond from those levels, so each case runs for 2.1 ns, clk625 rises once at 1.2 ns to clear start-up events and falls at 1.8 ns, and the held bits are read from 1.95 ns to the end.
ph0's offset is measured over the edges after 1.2 ns, the order words are read from 1.4 ns and must be static, and each window flop's own output is read in every reference cycle after the clear and must agree with the held bit (an undecided flop counts as a disagreement).

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Taps
     - ph0 minus ref
     - Expected order
     - win_early, win_late, lead
   * - lock
     - line at D = T/2
     - 0
     - 0x00
     - 0, 0, not judged
   * - long
     - bench taps at D = 1.5 T
     - 0
     - 0xFF
     - not judged
   * - late10
     - line at D = T/2
     - +10 ps
     - 0x00
     - 0, 0, 0
   * - early10
     - line at D = T/2
     - -10 ps
     - 0x00
     - 0, 0, 1
   * - late20
     - line at D = T/2
     - +20 ps
     - 0x00
     - 0, 1, 0
   * - early20
     - line at D = T/2
     - -20 ps
     - 0x00
     - 1, 0, 1

The long case runs on taps made by the bench (each tap a pulse source through 100 ohm and a CMOS inverter, timed as an ideal line of 300 ps) because the delay line cannot reach a delay above T at 5 GHz with full swing.
At tt its taps fall below 0.2 V of swing in band 7 before the delay passes about 190 ps.

``detect_ok`` is 1 only when every case reads as expected. ``window_ok`` covers the lock and the four offset cases, ``order_lock_bits`` and ``order_long_bits`` are the order words (bit k is sampler k), ``delta_ps`` is the measured ``wdelay`` delay on ref, and ``lock_offset_ps``, ``lock_delay_ps``, ``lock_vctrl_v`` and ``lock_band`` describe the lock run.

Results
-------

The figures below come from the ``order`` bench run with ``signoff sim`` on schematic transistors (leaf netlists with 0.15 fF on every inner net) at each corner. The run took 1 min 45 s at tt, and the ss and ff runs together took 4 min 20 s.

.. list-table:: Order bench (schematic transistors)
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
   * - ``order_lock_bits``
     - 0
     - 0
     - 0
   * - ``order_long_bits``
     - 255
     - 255
     - 255
   * - ``delta_ps``
     - 9.95
     - 13.29
     - 7.86
   * - ``lock_offset_ps``
     - 1.65
     - 1.46
     - -0.21
   * - ``lock_delay_ps``
     - 100.01
     - 100.82
     - 102.13
   * - ``lock_vctrl_v``
     - 0.3859
     - 0.4245
     - 0.3353
   * - ``lock_band``
     - 1
     - 0
     - 1

The order words read 0x00 on the line at D = T/2 and 0xFF on the bench taps at D = 1.5 T at every corner.
Over the cycles that were read, ph0's offset from ref moved by less than 0.4 ps, and every offset case lay within 0.25 ps of its target.

The window edges were also found in a separate sweep of the window flops alone, fed through the detector buffers, with the offset moved in steps of about 2 ps (schematic transistors, not kept as a bench).
An edge lies between the last offset that read in window and the first that read out.

.. list-table:: Window edges from the sweep (ph0 minus ref)
   :header-rows: 1

   * - Corner
     - Early edge
     - Late edge
   * - tt
     - -14.4 to -12.4 ps
     - +13.8 to +15.8 ps
   * - ss
     - -20.6 to -18.6 ps
     - +17.7 to +19.7 ps
   * - ff
     - -12.4 to -10.4 ps
     - +9.7 to +11.8 ps

Limits
------

The window edge follows the speed of the inverters and flops, so it spreads from about 11 ps at ff to about 19 ps at ss, and the ``wdelay`` delay alone is below 9 ps at ff.
That spread nearly fills the interval between the in-window and out-of-window test offsets, so the margins at ss and ff are about 1 ps.
A window derived from the locked line (half a stage delay) would not spread with the corner, but it needs bias ports that ``wdelay`` does not have.

The order samplers need full-swing taps. In runs of the line with reduced swing (band 5 at vctrl = 0.30 V, 0.4 V of swing, D = 169 ps at tt) some samplers read 1 although D < T, so the logic should read the order only after the line runs at full swing.

The hold cell was run alone only at tt. Its timing at ss and ff is covered by the bench cases but not measured.

Order bench in the product
--------------------------

The figures above were taken on the bare line. With the conditioning stage in front of the line and the band bits driven through 100 ohm, the CI run of commit 2351ba5 on a fresh clone (``signoff run signoff/lulvane.toml``, transistors, schematic netlists) gives detect_ok = 1 at tt (order_lock_bits 0, order_long_bits 255, delta_ps 9.95). At ff detect_ok and window_ok read 0 while the order words are still right (0 in lock, 255 beyond one period), and at ss the bench stops because its vctrl staircase finds no band at T/2 with full swing. Neither cause has been found yet, see ``doc/failures/order-after-conditioning.rst``, and both stand in the pending list.
