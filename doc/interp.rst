Phase interpolator and divide-by-8
==================================

Interpolator
------------

The interpolator ``pi`` is a current-mode mixer of one even tap (0, 90, 180 or 270 degrees) and one odd tap (45, 135, 225 or 315 degrees). Each side has four NMOS differential pairs whose gates are wired straight to the taps: a straight and a crossed pair on ph[k] and ph[k+4], and a straight and a crossed pair on ph[k+2] and ph[k+6]. Every tap therefore drives exactly two pair gates of the same size, whatever the code. The selects do not switch the taps. They route the side's tail current through a two-level tree of switches, the low bit choosing between the two tap pairs and the high bit between the straight and the crossed pair, which inverts the side.

Eight unit sources (42 nm, mirrored from a resistor-fed diode) are each steered by one weight bit and its local complement, to the odd side when the bit is high and to the even side when it is low. Units 1 to 6 have 3 fins and the end units 0 and 7 have 2 fins. The end units are the first and the last to move in every segment, and the smaller end units make the step into a new segment as large as the steps inside it (see Code step). Both sides drain into one pair of 4 kohm loads with 4 fF each, so the summing nodes swing about 0.25 V with edges slow enough for adjacent taps 25 ps apart to overlap. Each summing node is coupled through 4 fF into an inverter held at its trip point by a 400 kohm feedback resistor, and a second inverter gives the full-swing output. ``out`` rises with the interpolated rising edge and ``outb`` is its complement.

The steering is complementary because a fixed reference on the even steering gates leaked current into the idle side. A transmission-gate tap mux was also abandoned, because it loaded a tap more while it was selected. Both faults moved the output when a select changed at zero weight. The cell holds 85 transistors, 5 resistors and 4 capacitors.

.. list-table:: ``pi`` ports, in subcircuit order
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Direction
     - Function
   * - ph0 ... ph7
     - in
     - taps of the locked line, 25 ps apart at 5 GHz
   * - sel_even0, sel_even1
     - in
     - e, the even tap ph[2e] (ph[2e+4] on the other gate)
   * - sel_odd0, sel_odd1
     - in
     - o, the odd tap ph[2o+1]
   * - w0 ... w7
     - in
     - thermometer of unit currents, high steers a unit to the odd tap
   * - out, outb
     - out
     - full-swing interpolated clock and its complement, each for one ``obuf``
   * - vdd, vss
     - supply
     -

Code mapping
~~~~~~~~~~~~

For code c (0 to 63) the segment is p = c >> 3 and the step k = c & 7, so the output lies c x 3.125 ps after ph0, between ph[p] and ph[p+1]. With n weight bits high the output lies n/8 of the way from the even tap to the odd tap. A select may change only while its own side carries no weight. Going up, the weight moves first and the select follows half a period later, and going down the order is reversed.

.. list-table::
   :header-rows: 1

   * - p
     - sel_even
     - sel_odd
     - n
     - between
   * - 0
     - 0
     - 0
     - k
     - ph0, ph1
   * - 1
     - 1
     - 0
     - 8 - k
     - ph1, ph2
   * - 2
     - 1
     - 1
     - k
     - ph2, ph3
   * - 3
     - 2
     - 1
     - 8 - k
     - ph3, ph4
   * - 4
     - 2
     - 2
     - k
     - ph4, ph5
   * - 5
     - 3
     - 2
     - 8 - k
     - ph5, ph6
   * - 6
     - 3
     - 3
     - k
     - ph6, ph7
   * - 7
     - 0
     - 3
     - 8 - k
     - ph7, ph0

Testbench
~~~~~~~~~

``benches/interp.py`` drives the pi from the product itself. It builds the line bench's deck, which is the whole ``lulvane`` with the divider, detector, retimer, pump and filter taken out and vctrl held by the bench, so every tap carries the next stage, the pi, an ``obuf``, the order samplers, the detector buffer or its dummy and the route loads, and ``sclk`` and ``sclkb`` each carry 10 fF behind their own ``obuf``. The bench adds the logic's input, a kit ``BUFx2_ASAP7_75t_R``, on every detector output (``order0`` to ``order7``, ``lead``, ``win_early`` and ``win_late``), because the samplers' dynamic outputs left open swing beyond the rails and made ngspice abort at ff. The forwarded clock arrives through 50 ohm with 37.5 ps edges, the dcc is held at its centre trim, and the pi's selects and weights are driven through 100 ohm, replacing the line bench's fixed code.

The bench finds its own operating point at whatever corner it runs. Short reads of the same deck, 3.75 periods long as in the line bench, carry out the sequencer's band search at the pump's mid-window level (vdd/2): a binary search in three reads for the slowest band whose delay from ref to ph4 is under T/2, with band 0 read again at the window top when it is late at mid-window. vctrl for 100 ps in that band is then found by regula falsi inside the window. The short reads land about 3 ps short of the delay that the line keeps in a long run, so the final vctrl comes from reads of 16 periods, stepped by the slope of the short reads until the delay is within 0.2 ps of 100 ps.

The sweep holds code 0 for 16 periods, steps up through all 64 codes and round the wrap, then down through all 64 codes, two periods a code, with every select moved in the order above. Controls switch 60 ps after a period boundary with 15 ps edges. The delay of each ``out`` rising edge is taken from the last rising edge of ph0, and each code's delay is that of the last edge while the code is held. With ``--taps inverters`` the pi alone runs on eight pulse sources through 300 ohm and CMOS inverters (3 and 4 fins, 4 fF of route each), which separates the pi from the line.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - inl_lsb
     - largest deviation from ideal 3.125 ps steps with the mean removed (gain is not removed), the worse of the two sweeps
   * - dnl_lsb
     - largest deviation of a held code's step from 1 LSB, the wrap included
   * - max_step_lsb
     - largest change between any two successive ``out`` edges during both sweeps, so each segment boundary is crossed both ways with its select change. A missing or extra edge counts as half a period
   * - sweep_gap_lsb
     - largest difference between a code's delay in the up and the down sweep
   * - mux_skew_ps
     - difference of the mean latencies of the four odd and the four even taps' paths, from the codes 8p, each against its own tap's rising edge
   * - tap_grid_ps
     - largest deviation of the eight taps' rising edges from an even grid through their mean
   * - sum_edge_ps
     - 10 to 90% rise of the summing node ``sump`` at code 0
   * - line_band, vctrl_v
     - operating point found by the bench (line only)
   * - line_delay_ps
     - median delay from ref to ph4 over the sweep (line only)
   * - pi_power_mw
     - the pi's own supply (``--taps inverters`` only)

Results
~~~~~~~

Every figure below is from transistors on the schematic netlists (0.15 fF on every inner net), from ``signoff sim`` of this bench at each corner on a private copy of the configuration whose interp entry also carries ``BUFx2_ASAP7_75t_R`` (runs tt1, ss1 and ff3). No deck of these runs aborted at the 2 ps ceiling. The CPU time includes the operating-point reads (8 at tt, 9 at ss and 11 at ff).

.. list-table:: ``interp`` bench on the product deck
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - line_band
     - 3
     - 1
     - 4
   * - vctrl_v
     - 0.3542
     - 0.3225
     - 0.3592
   * - line_delay_ps
     - 99.94
     - 99.93
     - 99.95
   * - inl_lsb
     - 1.069
     - 0.891
     - 1.235
   * - dnl_lsb
     - 0.516
     - 0.874
     - 0.632
   * - max_step_lsb
     - 1.368
     - 1.307
     - 1.536
   * - sweep_gap_lsb
     - 0.633
     - 0.874
     - 0.418
   * - mux_skew_ps
     - 1.63
     - 1.04
     - 3.10
   * - tap_grid_ps
     - 1.94
     - 2.52
     - 2.42
   * - sum_edge_ps
     - 53.7
     - 63.2
     - 44.9
   * - ngspice CPU minutes
     - 22.5
     - 22.7
     - 21.4

Against the earlier runs without the load on the detector outputs (INL 1.066 LSB at tt and 0.889 LSB at ss), the load moved every figure at tt and ss by under 0.011 LSB, 0.03 ps and 0.3 mV. At ff the 16-period reads found the same operating point as the aborted run (band 4, 0.359 V, 100.02 ps). The older bench, with stand-in tap loads and the pi before attempts 2 and 3, gave an INL of 1.003 LSB and a largest step of 1.402 LSB at ff.

Taps of these runs, from ph0 to ph1 first (ps):

.. list-table::
   :header-rows: 1

   * - Corner
     - ph0-1
     - ph1-2
     - ph2-3
     - ph3-4
     - ph4-5
     - ph5-6
     - ph6-7
     - ph7-0
   * - tt
     - 24.9
     - 23.5
     - 27.7
     - 24.8
     - 23.0
     - 23.8
     - 27.3
     - 25.0
   * - ss
     - 23.1
     - 26.2
     - 25.2
     - 26.9
     - 20.4
     - 25.8
     - 25.8
     - 26.5
   * - ff
     - 25.9
     - 22.1
     - 29.0
     - 23.7
     - 24.3
     - 22.6
     - 28.3
     - 24.2

With the line, most of the INL comes from the taps. At tt and ff the third stage (ph2 to ph3, and ph6 to ph7) is 2.3 to 4.0 ps slow, and at ss the fifth gap (ph4 to ph5) is 4.6 ps short. In an earlier tt run the complement of each even tap fell 2.2 to 4.0 ps after the tap rose, against under 0.6 ps for the odd taps. The pi responds to the crossing of a tap and its complement, so that skew, not the mux, gives the ``mux_skew_ps`` of 1 to 3.1 ps. On ideal taps the pi before attempts 2 and 3 gives an INL of 0.43 LSB and an even-odd difference of 0.03 ps.

.. list-table:: ``interp`` bench with ``--taps inverters`` (the pi alone, before attempts 2 and 3, sim at tt)
   :header-rows: 1

   * - Figure
     - tt
   * - inl_lsb
     - 0.430
   * - dnl_lsb
     - 0.525
   * - max_step_lsb
     - 1.405
   * - sweep_gap_lsb
     - 0.491
   * - mux_skew_ps
     - 0.034
   * - sum_edge_ps
     - 35.4
   * - pi_power_mw
     - 0.069

The specification's INL limit of 2 LSB is met at tt, ss and ff on the product deck. A unit cell with its weight inputs swapped sits on the wrong side at every code, so each code moves by about one unit step, with the sign changing where the weight passes that unit. From the measured code delays of an earlier ss run, such a swap raises the up sweep's INL from 0.87 to between 1.67 and 1.76 LSB (estimate from shifting each code by one unit, not a simulation of the fault), and it makes one step in every segment go backwards, a DNL of about 2 LSB.

Code step
~~~~~~~~~

The 64 steps of a sweep add up to one period, so their mean is exactly 1 LSB. A largest step of at most 1 LSB therefore needs every step to be exactly 1 LSB, and any DNL at all puts ``max_step_lsb`` above 1. The project's aim of a largest step of 1 LSB (row pi_step) is therefore out of reach, and the work below brings the largest step down as far as three attempts could.

The pi alone separates the pi's share from the line's. On ideal taps at tt it gave a largest step of 1.405 LSB and an even-odd path difference of only 0.03 ps, so the mux paths are matched and the step comes from the pi's weighting and from the bench's pace. The 3.6 ps that the earlier bench printed as a mux skew at ff was the line's tap spacing, which that figure did not separate. With six periods a code in place of two, the steps inside a segment were 0.83 to 1.06 LSB and the step into a new segment 1.13 to 1.28 LSB, so the unit that empties a side moved the edge further than any other unit. The up and down sweeps of the short sweep described below then differed by at most 0.24 LSB instead of 0.41 LSB, which shows that two periods a code leave part of each step unsettled. The product holds a code for 32 periods, so the bench's figure is the harsher one.

Three attempts were made on the pi alone at tt, with a short sweep (codes 0 to 24 and back, two periods a code) that reproduces the full sweep's largest step of 1.405 LSB. Each figure is from transistors on the schematic netlist, run with the bench's own ``--taps inverters`` deck.

.. list-table:: Attempts on the largest code step (pi alone, tt, short sweep)
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Attempt
     - Change
     - max_step_lsb
     - largest held step, up sweep (LSB)
     - sum_edge_ps
   * - none
     - as drawn before (2 fF summing capacitors, eight 3-fin units)
     - 1.405
     - 1.24
     - 35.4
   * - 1
     - self-bias resistors of the output inverters 400 kohm to 2 Mohm, against the difference of the up and down sweeps
     - 1.408
     - 1.19
     - 35.1
   * - 2
     - summing capacitors 2 fF to 4 fF, so that the edges of adjacent taps overlap more
     - 1.347
     - 1.27
     - 46.8
   * - 3
     - attempt 2, with the end units 0 and 7 at 2 fins instead of 3
     - 1.284
     - 1.15
     - 46.5

Attempt 1 left the largest step where it was and made the first codes start 4 LSB off, because the output inverters then take several nanoseconds to settle after start-up, so it was dropped. Attempts 2 and 3 were kept. With them the step into a new segment is 0.76 to 0.99 LSB, and the steps above 1 LSB that remain lie inside the segments, where the up and down sweeps still differ by up to 0.37 LSB.

On the product deck the largest step is 1.37 LSB at tt, 1.31 LSB at ss and 1.54 LSB at ff. There the line's taps set it, because a segment as wide as the 27.7 ps between ph2 and ph3 at tt (26.9 ps between ph3 and ph4 at ss, 29.0 ps between ph2 and ph3 at ff) already gives steps of 1.08 to 1.16 LSB on average.

Not yet covered
~~~~~~~~~~~~~~~

* The dcc is held at its centre trim, as in the line bench, so the taps carry the receiver's duty error at that trim rather than at the dcc's balance.
* No mismatch run has been made, so the effect of unit-source mismatch (2 and 3 fins at 42 nm) on INL is not known.
* The controls follow the testbench's timing, two periods a code, not the logic's clk625 timing of one code every 32 periods.
* The corner crossings (slow and cold, fast and hot at low supply) have not been run.
* A deck that aborts at the 2 ps ceiling is run again at 1 ps. With the detector outputs loaded, no deck of the runs above needed it.


Divide-by-8
-----------

``div8`` is a ripple of three TSPC divide-by-2 stages, each a nine-transistor positive-edge flop whose inverting output feeds its own input. The first stage runs from ref at 5 GHz on lvt devices and the slower two on rvt. A toggle flop has no illegal state, so the divider needs no reset and divides by 8 from any start. An inverter of 2 and 2 fins drives ``clk625``. The cell holds 29 transistors.

.. list-table:: ``div8`` ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ck
     - in
     - ref, 5 GHz full swing
   * - clk625
     - out
     - 625 MHz logic clock, about 50% duty
   * - vdd, vss
     - supply
     -

``benches/div8.sp`` clocks three dividers from one ref made by a pulse source through 200 ohm and a kit inverter. Each divider starts from its own ``.ic`` state (all low, alternating, and a state the clock never reaches) and drives a kit ``BUFx2_ASAP7_75t_R`` and 2 fF. ``divide_ok`` is 1 when three successive clk625 periods of every divider are each 8 ref periods within 1%. ``div8_power_mw`` is the first divider's supply, and ``div8_duty_pct`` is the duty furthest from 50%.

The figures below are from transistors on the schematic netlists, run with ``signoff sim`` of the div8 bench at each corner.

.. list-table:: ``div8`` bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - divide_ok
     - 1
     - 1
     - 1
   * - div8_power_mw
     - 0.0037
     - 0.0034
     - 0.0042
   * - div8_duty_pct
     - 50.4
     - 50.5
     - 50.4
