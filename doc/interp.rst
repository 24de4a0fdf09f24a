Phase interpolator and divide-by-8
==================================

Interpolator
------------

The interpolator ``pi`` is a current-mode mixer of one even tap (0, 90, 180 or 270 degrees) and one odd tap (45, 135, 225 or 315 degrees). Each side has four NMOS differential pairs whose gates are wired straight to the taps: a straight and a crossed pair on ph[k] and ph[k+4], and a straight and a crossed pair on ph[k+2] and ph[k+6]. Every tap therefore drives exactly two pair gates of the same size, whatever the code. The selects do not switch the taps. They route the side's tail current through a two-level tree of switches, the low bit choosing between the two tap pairs and the high bit between the straight and the crossed pair, which inverts the side.

Eight equal unit sources (3 fins, 42 nm, mirrored from a resistor-fed diode) are each steered by one weight bit and its local complement, to the odd side when the bit is high and to the even side when it is low. Both sides drain into one pair of 4 kohm loads with 2 fF each, so the summing nodes swing about 0.25 V with edges slow enough to interpolate 25 ps apart (10 to 90% rise of 35 ps at tt). Each summing node is coupled through 4 fF into an inverter held at its trip point by a 400 kohm feedback resistor, and a second inverter gives the full-swing output. ``out`` rises with the interpolated rising edge and ``outb`` is its complement.

The steering is complementary because a fixed reference on the even steering gates leaked current into the idle side. A transmission-gate tap mux was also abandoned, because it loaded a tap more while it was selected. Both faults moved the output when a select changed at zero weight. The cell holds 85 transistors, 5 resistors and 4 capacitors. That is above the 70 transistors aimed for, and the 16 weight-complement transistors are the cost of a clean steer.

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

For code c (0 to 63) the segment is p = c >> 3 and the step k = c & 7, so the output lies c x 3.125 ps after ph0, between ph[p] and ph[p+1]. With n weight bits high the output lies n/8 of the way from the even tap to the odd tap. A select may change only while its own side carries no weight. Going up, the weight moves first and the select follows one cycle later, and going down the order is reversed.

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

``benches/interp.py`` drives the pi from the locked line. The clock pair reaches ``dline`` through 100 ohm and CMOS inverters of 8 and 8 fins with 15 ps source edges, ``rbias`` turns a fixed vctrl into the starving bias, and every tap carries an ``obuf`` with 10 fF and 1 fF standing in for the sampler and detector gates. Before the sweep the bench runs the line for six periods at seven vctrl points from 0.2 V to vdd - 0.2 V, in band 1 first and then bands 0, 2 and 3, and takes the first band whose delay (ckp rising to ph4 rising) crosses 100 ps inside that window. vctrl is then set by linear interpolation between the two points around 100 ps. ``out`` and ``outb`` each drive an ``obuf`` with 10 fF.

One transient at a 1 ps ceiling holds the first code for 16 periods, then steps up through all 64 codes and round the wrap, then down through all 64 codes, two periods a code, with every select moved in the order above. The delay of each out rising edge is taken from the last rising edge of ph0. With ``--taps inverters`` the line is replaced by eight pulse sources through 300 ohm and CMOS inverters (3 and 4 fins, 4 fF of route each), which shows the pi alone.

The figures are:

* ``inl_lsb``, the largest deviation from ideal 3.125 ps steps after the mean is removed (gain is not removed), the worse of the up and down sweeps, using the last edge of each code.
* ``dnl_lsb``, the largest deviation of a settled code step from 1 LSB, the wrap included.
* ``max_step_lsb``, the largest change between any two successive out edges during both sweeps, so each segment boundary is crossed both ways with its select change. A missing or extra edge counts as half a period.
* ``mux_skew_ps``, the largest error of the spacing between successive eight-phase codes (c = 8p) against the 25 ps tap spacing, which shows a skew between the even and odd paths.
* ``sum_edge_ps``, the 10 to 90% rise of the summing node at code 0.
* ``pi_power_mw``, the pi's own supply.
* ``line_band``, ``vctrl_v`` and ``line_delay_ps``, the lock point used and the line delay measured in the sweep itself.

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

Results
-------

Every figure is from transistor-level schematics (schematic netlists with 0.15 fF on every inner net) run with ``signoff sim`` on a private configuration that holds the specification's corners. The interpolator bench with the line took about 10 min of CPU at tt and 9 min at ff, against 5 min with ``--taps inverters``.

.. list-table:: ``interp`` bench, taps from the line
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - inl_lsb
     - 1.24
     - 1.45
     - 1.41
   * - dnl_lsb
     - 0.42
     - 1.02
     - 0.52
   * - max_step_lsb
     - 1.33
     - 1.48
     - 1.44
   * - mux_skew_ps
     - 4.94
     - 5.05
     - 5.11
   * - sum_edge_ps
     - 41.1
     - 46.3
     - 39.9
   * - pi_power_mw
     - 0.062
     - 0.047
     - 0.089
   * - line_band
     - 1
     - 0
     - 1
   * - vctrl_v
     - 0.375
     - 0.437
     - 0.322
   * - line_delay_ps
     - 99.3
     - 99.8
     - 99.6

With the line, most of the INL comes from the taps. At tt the eight-phase codes lie 20.6, 25.6, 27.1, 27.4, 20.1, 25.8, 25.9 and 27.6 ps apart, so the first stage is about 7 ps faster than the last, and ph2 sits about 4 ps early against a grid through ph0 and ph4. ff and ss show the same pattern. At ss band 1 does not reach 100 ps inside the window, and band 0 reaches it at vctrl = 0.437 V, only 28 mV below the top of the window. The pi alone stays within 0.42 LSB at tt, inside the 1 LSB aimed for, but with the line's taps the INL is 1.24 LSB, so the line's stage spacing must improve before that aim is met.

.. list-table:: ``interp`` bench with ``--taps inverters`` (the pi alone)
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - inl_lsb
     - 0.42
     - 0.67
   * - dnl_lsb
     - 0.50
     - 1.08
   * - max_step_lsb
     - 1.39
     - 1.38
   * - mux_skew_ps
     - 0.42
     - 1.20
   * - sum_edge_ps
     - 35.5
     - 45.1
   * - pi_power_mw
     - 0.064
     - 0.047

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

The plan's aim of no code step above 1 LSB is not met. ``max_step_lsb`` lies between 1.3 and 1.5 LSB at every corner run, because settled steps differ from 1 LSB by up to 0.5 LSB at tt and 1.1 LSB at ss (DNL), and a weight change disturbs the first edge after it by a further 0.1 to 0.3 LSB. The even and odd paths of the pi alone match within 0.42 ps at tt and 1.2 ps at ss, against an aim of 1 ps.

Not yet covered
---------------

* The line runs open loop at a fixed vctrl, from an inverter pair rather than the receiver, and without the duty-correction loop. The pi alone was not run at ff.
* No mismatch run has been made, so the effect of unit-source mismatch (3 fins at 42 nm each) on INL is not known.
* The select-order and segment-boundary behaviour is shown only with the testbench's own timing of the controls, not with the logic's clk625 timing.
* The corner crossings (slow and cold, fast and hot at low supply) have not been run.

Interpolator in the product
---------------------------

The figures above were taken with the bare line. With the conditioning stage in front of the line and the band bits driven through 100 ohm, the CI run of commit 2351ba5 on a fresh clone (``signoff run signoff/lulvane.toml``, transistors, schematic netlists) gives the figures below. At ff the bench loses its operating point on the band loads (``doc/failures/bandload-singular-op.rst``), so ff has no figure. At ss the line's 100 ps point in band 0 lies at 0.464 V, at the top of the compliance window.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - inl_lsb
     - 0.787
     - 1.129
   * - dnl_lsb
     - 0.398
     - 1.071
   * - max_step_lsb
     - 1.259
     - 1.391
   * - mux_skew_ps
     - 2.48
     - 2.19
   * - sum_edge_ps
     - 40.6
     - 45.7
