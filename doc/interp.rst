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

``benches/interp.sp`` is a plain ngspice deck with ``benches/interp_post.py`` as its post script. It runs the loaded line of the line bench (``loaded_line`` in ``benches/loaded_line.spice``): the receiver with its dcc held at the centre trim, pre, the line and rbias, and on every tap the product's own loads, which are the next stage and its band load, the detector buffer or its dummy, the samplers and window flops of ``detect`` (each output into a kit ``BUFx2_ASAP7_75t_R``), the pi, an ``obuf`` with 10 fF and the route loads. ``sclk`` and ``sclkb`` each carry 10 fF behind their own ``obuf``. The forwarded clock is 200 mV peak differential about 0.375 V through 50 ohm with 37.5 ps edges, starting at its common mode. The band bits and the pi's selects and weights come through 100 ohm.

The deck finds its own operating point at whatever corner it runs, by the sequencer's rule, in its control block. A binary search of three reads at vdd/2 takes the slowest band whose delay from ref to ph4 is under 100 ps (a band that does not swing reads late). When no band is early there, band 0 is read again at the window top and taken if it is early. The band reads run back to back in one transient, 5 periods each, with a stop at every period, and the band bits change 25 ps ahead of an input edge, as in the line bench. A read that switches a band bit off starts a new transient from its own operating point (failure note "Stepped line reads dragged by a band bit switched off"), and so does a read that would run past 15 periods, because the code sources leave code 0 at 16 periods.

vctrl is then stepped by the secant rule until the band's delay is within 0.2 ps of 100 ps. Each vctrl read is a transient of 7 periods from its own operating point. The read that lands within 0.2 ps is not run again. Its transient goes on into the sweep, so the sweep starts from the operating point at the vctrl found with 16 periods at code 0, as it did when the sweep was a run of its own. The delay of every read is the limit of the last three periods' delays taken as a geometric series (failure note "Line reads short of the settled delay"). Only the vectors that the reads and the sweep use are saved.

The code sources are written by ``benches/interp_codes.py`` into ``benches/interp_codes.spice``. The sweep holds code 0 for 16 periods, steps up through all 64 codes and round the wrap, and then down through all 64 codes back to 0, two periods a code, so every segment boundary is crossed both ways. Controls switch 60 ps after a period boundary with 15 ps edges, and a select moves only while its side carries no weight, half a period after the weights going up and half a period before them otherwise. The delay of each ``out`` rising edge is taken from the last rising edge of ph0, and each code's delay is that of the last edge while the code is held.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - inl_lsb
     - largest deviation of a sweep's 64 codes from ideal 3.125 ps steps, mean removed (gain is not removed), the worse of the two sweeps
   * - dnl_lsb
     - largest deviation of a held code's step from 1 LSB, the wrap included, the worse of the two sweeps
   * - min_step_lsb
     - smallest step between adjacent codes, from the last edge of one code to the last edge of the next, signed in the direction of travel, over both sweeps
   * - max_step_lsb
     - the larger of the largest held step and the largest change between successive ``out`` edges from the last edge of one code through every edge of the next, over the same steps; a missing or extra edge counts as half a period. The former bench took successive edges only, which splits a step that lands over two edges
   * - max_held_step_lsb
     - largest of the held steps that give min_step_lsb
   * - sweep_gap_lsb
     - largest difference between a code's delay in the up and the down sweep
   * - tap_grid_ps
     - largest deviation of the eight taps' rising edges from an even grid through their mean
   * - sum_edge_ps
     - 10 to 90% rise of the summing node ``sump`` at code 0
   * - line_band, vctrl_v, lock_read_ps
     - operating point found by the deck, and the settled delay of its last read
   * - line_delay_ps
     - median delay from ref to ph4 over the sweep
   * - reads, cpu_min
     - reads made to find the operating point (the last goes on into the sweep), and the ngspice process's CPU minutes, read from /proc by ``benches/cpu.py`` at the end of the deck

Results
~~~~~~~

The figures below are from transistors on the schematic netlists of this revision, from ``signoff sim signoff/lulvane.toml interp --corner CORNER -j 1`` in the run folders build/cut_tt, build/cut_ss and build/cut_ff. No transient of these runs aborted at the 2 ps ceiling.

.. list-table:: ``interp`` bench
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
     - 0.3443
     - 0.3255
     - 0.3436
   * - lock_read_ps
     - 100.1
     - 100
     - 99.86
   * - line_delay_ps
     - 99.99
     - 99.89
     - 99.69
   * - inl_lsb
     - 0.6456
     - 0.9089
     - 0.6719
   * - dnl_lsb
     - 0.5674
     - 1.027
     - 0.5671
   * - min_step_lsb
     - 0.4326
     - 0.1046
     - 0.4329
   * - max_step_lsb
     - 1.305
     - 1.755
     - 1.361
   * - max_held_step_lsb
     - 1.305
     - 1.755
     - 1.361
   * - sweep_gap_lsb
     - 0.53
     - 1.032
     - 0.4006
   * - tap_grid_ps
     - 1.316
     - 2.448
     - 0.8681
   * - sum_edge_ps
     - 52.71
     - 62.21
     - 43.86
   * - reads
     - 4
     - 5
     - 5
   * - cpu_min
     - 21.859
     - 25.084
     - 23.897

On the previous revision the search took band 2 at tt, band 1 at ss and band 4 at ff, with an INL of 1.084, 0.883 and 1.223 LSB, a smallest step of 0.487, 0.190 and 0.372 LSB and a largest step of 1.411, 1.637 and 1.549 LSB (build/h_lp/interp_tt2, interp_ss and interp_ff).

Comparison with the whole-product deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the previous revision of the circuits, the former bench ran the same circuit as the present deck, and swept the same codes at the same pace, but found its operating point from reads 3.75 periods into their runs. To compare like with like at tt, the present deck was run with its search replaced by the former bench's operating point (band 3 at 0.3542 V), and its sweep was measured by the former bench's measurement code (build/h_lp/interp_full_tt, transistors). At ss and ff the bench's own search lands within 0.3 mV of the former operating point (band 1 at 0.3227 V against 0.3225 V at ss, band 4 at 0.3595 V against 0.3592 V at ff), so its own runs are compared there. The stated tolerance is 0.1 LSB for INL. Every INL lies within 0.012 LSB of the former figure and every line delay within 0.08 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, former
     - tt, present
     - ss, former
     - ss, present
     - ff, former
     - ff, present
   * - inl_lsb
     - 1.069
     - 1.071
     - 0.8905
     - 0.8828
     - 1.235
     - 1.223
   * - dnl_lsb
     - 0.516
     - 0.5163
     - 0.874
     - 0.8754
     - 0.632
     - 0.6278
   * - sum_edge_ps
     - 53.74
     - 53.74
     - 63.23
     - 63.23
     - 44.85
     - 44.85
   * - line_delay_ps
     - 99.94
     - 99.95
     - 99.93
     - 99.88
     - 99.95
     - 99.87

Bench cost
~~~~~~~~~~

Nearly all of the bench's time goes into the sweep. Its 16 periods at code 0 and 129 code windows of two periods are 54.46 ns of the loaded line (31377 time points at the 2 ps ceiling at tt). The loaded line costs 21 to 25 CPU seconds a nanosecond on this machine, so the sweep alone takes 19 to 23 CPU minutes against a share of 4 minutes a corner. A window cannot be shortened without reading its step less settled (see Output stage settling), and a sweep read in one direction only moves the figures (failure note "Interpolator INL read from one direction only"). The sweep is therefore kept as it is, and only the reads around it are cut.

The previous deck ran every read as a fresh transient of 7.75 periods from its own operating point and then ran the sweep from a further operating point. The present deck runs the band reads back to back and lets the vctrl read that lands go on into the sweep (see Testbench). The table compares the two decks on the same netlists (transistors). The previous deck's figures come from the CI run of 44e6e0b (its run folders build/signoff/lulvane/spec/interp/CORNER), and the present deck's from build/cut_tt, build/cut_ss and build/cut_ff.

.. list-table:: Previous and present deck
   :header-rows: 1

   * - Figure
     - tt, previous
     - tt, present
     - ss, previous
     - ss, present
     - ff, previous
     - ff, present
   * - line_band
     - 3
     - 3
     - 1
     - 1
     - 4
     - 4
   * - vctrl found (V)
     - 0.344321
     - 0.344279
     - 0.325491
     - 0.325461
     - 0.343596
     - 0.343598
   * - reads
     - 4
     - 4
     - 5
     - 5
     - 5
     - 5
   * - operating points
     - 5
     - 3
     - 6
     - 5
     - 6
     - 4
   * - loaded line simulated (ns)
     - 60.74
     - 57.65
     - 62.31
     - 59.32
     - 62.31
     - 59.22
   * - inl_lsb
     - 0.6448
     - 0.6456
     - 0.9086
     - 0.9089
     - 0.6718
     - 0.6719
   * - dnl_lsb
     - 0.5673
     - 0.5674
     - 1.028
     - 1.027
     - 0.5671
     - 0.5671
   * - min_step_lsb
     - 0.4327
     - 0.4326
     - 0.1047
     - 0.1046
     - 0.4329
     - 0.4329
   * - max_step_lsb
     - 1.306
     - 1.305
     - 1.755
     - 1.755
     - 1.361
     - 1.361
   * - sweep_gap_lsb
     - 0.5296
     - 0.53
     - 1.031
     - 1.032
     - 0.4006
     - 0.4006
   * - cpu_min
     - 21.484
     - 21.859
     - 25.361
     - 25.084
     - 23.316
     - 23.897
   * - CPU seconds a simulated ns
     - 21.2
     - 22.8
     - 24.4
     - 25.4
     - 22.5
     - 24.2

Every figure agrees within 0.001 LSB, because both sweeps start from the operating point in the same band at a vctrl within 0.05 mV, with the same 16 periods at code 0. The present deck simulates about 3 ns less of the loaded line and one or two fewer operating points, about 5% of the work. The printed CPU time did not fall with it, since these runs took 4 to 8% more CPU time for each simulated nanosecond than the CI run, with seven or eight other simulations on the machine's eight cores. The previous deck, run again at tt on this machine about an hour after build/cut_tt (build/prev_tt), gave the CI run's figures to the last digit and printed 22.35 CPU minutes against the present deck's 21.86, a saving of 2%. The saving is therefore within the spread between runs.

A share of 4 CPU minutes buys about 10 ns of the loaded line, about 50 periods. Every deck that reads the present figures on the product's single pi needs the sweep's 274 periods, so the share cannot be reached with the present pi. With an output stage that settles within a period, the up and down sweeps should agree, and an up sweep of one period a code with the eight segment boundaries crossed back down (80 code windows) could then stand in for the present sweep once shown to agree with it. With the reads that is about 100 periods, or 7 to 8 CPU minutes, so the share would still be missed unless the loaded line itself became cheaper to simulate. Several pi instances on one line do not help, because each costs about a fifth of the loaded line's time and slows the line by about 3.5 ps (failure note "Interpolators sharing one line"). The fault on the interpolator pair, once built, reruns this bench at every corner and adds the same time again.

Three other levers were measured on the previous revision and not taken.

* A 4 ps ceiling aborted at 348.75 ps on the same deck ("timestep too small" at ``inp``, development deck build/exp/e2.sp).
* Seven more pi instances on the taps cost 2.5 times as much for each nanosecond and slowed the line by 24.4 ps at a fixed vctrl, so the sequencer's band and the taps' bias would no longer be the product's (failure note "Interpolators sharing one line").
* A sweep of one period a code, each code changed 160 ps ahead of its own output edge and read once, with 5-period lock reads, cut the bench to 14.0, 14.9 and 14.5 CPU minutes (process CPU time) at tt, ss and ff. Its INL agreed with the two-period sweep within 0.1 LSB at tt and ff but not at ss, and its largest step at ss was 0.41 LSB smaller, so it would have eased the pi_max_step row by measuring less settled steps (failure note "Interpolator INL with one period a code"). Its lock reads found the same band and a vctrl within 0.04 mV of the 7-period reads at every corner.

The sweep of one period a code gave the figures below (build/interp_cut160_tt, build/interp_cut160_ss and build/interp_cut160_ff, transistors, the same netlists).

.. list-table:: Sweep of one period a code
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - line_band
     - 3
     - 2
     - 5
   * - vctrl_v
     - 0.3253
     - 0.3312
     - 0.3514
   * - lock_read_ps
     - 99.88
     - 99.91
     - 99.94
   * - line_delay_ps
     - 99.73
     - 99.77
     - 99.8
   * - inl_lsb
     - 0.6808
     - 1.077
     - 0.7217
   * - dnl_lsb
     - 0.762
     - 1.1
     - 0.6048
   * - min_step_lsb
     - 0.4986
     - 0.1436
     - 0.4708
   * - max_step_lsb
     - 1.283
     - 1.357
     - 1.414
   * - max_held_step_lsb
     - 1.283
     - 1.357
     - 1.414
   * - sweep_gap_lsb
     - 0.9743
     - 1.452
     - 0.7079
   * - tap_grid_ps
     - 1.371
     - 2.199
     - 0.8287
   * - sum_edge_ps
     - 53
     - 62.39
     - 44.39
   * - reads
     - 5
     - 4
     - 5
   * - cpu_min
     - 14.025
     - 14.851
     - 14.57

A code change kicks the summing nodes, and the first edge after it is displaced until the kick has died away. In the two-period sweep at tt the first edge of a window differed from the second by 0.92 LSB on average when it came within 50 ps of the change, 0.32 LSB at 50 to 100 ps, 0.15 LSB at 100 to 150 ps and 0.07 LSB at 150 to 200 ps (build/interp_base_tt). Beyond the kick, the pi's self-biased output stage settles with a time constant of 2.4 to 4.7 periods (see Output stage settling), and this slow settling is what separates the up and down sweeps.

Output stage settling
~~~~~~~~~~~~~~~~~~~~~

Each summing node drives its first output inverter through 4 fF, and a 400 kohm resistor from that inverter's output to its input holds the input where its mean equals the output's mean. That level depends on the shape of the summing node's waveform, which changes with the code, and it moves slowly. From the operating point at code 0, the delay from ph0 to ``out`` rose from 13.4 ps in the first period to 31.0 ps in the fifteenth at tt, from 14.6 to 43.7 ps at ss and from 10.5 to 21.3 ps at ff (build/cut_tt, build/cut_ss and build/cut_ff, transistors). Each period's change was about 0.77, 0.81 and 0.66 times the one before, time constants of 3.9, 4.7 and 2.4 periods.

This is a weakness for placing a sampling clock. After a code step the phase keeps moving for three to four time constants, 7 to 19 periods, which is a large part of the 32 periods that the logic holds a code. In the two-period sweep the same lag leaves the up and down sweeps 0.53, 1.03 and 0.40 LSB apart at tt, ss and ff. A stop of the forwarded clock that outlasts a few time constants lets the inverter's input relax to its static trip point, the state of the deck's operating point. When the clock returns, the sampling clock would therefore drift by about 18 ps at tt and 29 ps at ss over the first 15 periods. That case was inferred from the start of these runs and has not been run with a clock stop.

A copy of the cell with both feedback resistors at 100 kohm was swept at tt on the same loaded line, band 3 at 0.344279 V (build/exp/pifix_100k_full, transistors, the present deck's sweep from the operating point without the reads). The table sets it beside the cell's own figures from build/cut_tt. It settled four times faster and brought the two sweeps closer, but it raised the INL and put the largest step above 1.5 LSB, so a smaller resistor alone is not the remedy.

.. list-table:: Feedback resistor at tt
   :header-rows: 1

   * - Figure
     - 400 kohm (the cell)
     - 100 kohm (a copy)
   * - delay from ph0 to out, first and fifteenth period at code 0 (ps)
     - 13.4, 31.0
     - 20.4, 22.9
   * - ratio of successive periods' changes
     - 0.77
     - 0.32
   * - time constant (periods)
     - 3.9
     - 0.9
   * - inl_lsb
     - 0.6456
     - 0.8449
   * - min_step_lsb
     - 0.4326
     - 0.4159
   * - max_step_lsb
     - 1.305
     - 1.557
   * - sweep_gap_lsb
     - 0.53
     - 0.3757
   * - sum_edge_ps
     - 52.71
     - 50.98

The threshold of each inverter follows the mean of its own summing node, which is why it moves with the code. A stage that switches where ``sump`` and ``sumn`` cross, such as an NMOS pair on the two summing nodes with a PMOS mirror load and a tail from the pi's own bias, followed by the two inverters, would have no node slower than the summing nodes and a threshold that does not depend on the code. It has not been built. It changes the pi's delay, load and current, so every interp figure would have to be run again at every corner.

Code step
~~~~~~~~~

The 64 steps of a sweep add up to one period, so their mean is exactly 1 LSB. A largest step of at most 1 LSB therefore needs every step to be exactly 1 LSB, and any DNL at all puts ``max_step_lsb`` above 1, so the project's row pi_step is out of reach as written. The design aims at every step between 0.5 and 1.5 LSB at every corner instead. The three attempts on the largest step are recorded in "pi_step, attempt 1: output self-bias resistors", "pi_step, attempt 2: larger summing capacitors" and "pi_step, attempt 3: smaller end units". Attempts 2 and 3 are in the present design.

The pi alone on inverter taps separated the pi's share from the line's. On ideal taps at tt it gave a largest step of 1.405 LSB before the attempts and an even-odd path difference of only 0.03 ps, so the mux paths are matched. With six periods a code, the steps inside a segment were 0.83 to 1.06 LSB and the step into a new segment 1.13 to 1.28 LSB before attempt 3, and 0.76 to 0.99 LSB after it. Two periods a code leave part of each step unsettled (the up and down sweeps of a short sweep differed by 0.41 LSB at two periods and 0.24 LSB at six), and the product holds a code for 32 periods, so the bench's figure is the harsher one.

On the loaded line of this revision the smallest and largest steps are 0.4326 and 1.305 LSB at tt, 0.1046 and 1.755 LSB at ss, 0.4329 and 1.361 LSB at ff (build/cut_tt, build/cut_ss and build/cut_ff). The aim of every step between 0.5 and 1.5 LSB is missed. The smallest step lies under 0.5 LSB at tt, ss and ff, and the largest above 1.5 LSB at ss. The line's uneven tap gaps set most of the spread (tap_grid_ps of 0.87 to 2.4 ps), and the rest comes from the pi's weighting and from steps still settling after two periods.

Not yet covered
~~~~~~~~~~~~~~~

* The dcc is held at its centre trim, as in the line bench, so the taps carry the receiver's duty error at that trim rather than at the dcc's balance.
* No mismatch run has been made, so the effect of unit-source mismatch (2 and 3 fins at 42 nm) on INL is not known.
* The controls follow the testbench's timing, two periods a code, not the logic's clk625 timing of one code every 32 periods.
* The corner crossings (slow and cold, fast and hot at low supply) have not been run.
* The bench takes 22 to 25 CPU minutes a corner, against a share of 4 (see Bench cost).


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
