Delay line
==========

The line (``dline``) is four differential current-starved stages (``dstage``) in series. A dummy stage in ``front`` loads ph4 and ph0 as every other tap is loaded by its next stage. Its outputs carry a fixed band capacitor and 2 fF of route besides their band load, because a stage whose outputs switch early draws more charge from its inputs through its inverters' gate-drain capacitance (failure note "ph0 and ph4 loaded more than the other taps"). Stage k drives ph[k] on its true output and ph[k+4] on its complement, so ph4 is the input delayed by D and ph0 is its inverse. Every stage output, the dummy's included, carries a band load (``bandload``). The replica bias (``rbias``) turns vctrl into the starving gate voltages vbn and vbp and into the pump reference vbcp. A higher vctrl gives more current and a shorter delay.

Stage
-----

Each stage has one PMOS and one NMOS starving device, shared by both halves. Their drains are the starved rails, which feed two inverters (inn to outp, inp to outn) and a pair of cross-coupled keeper inverters between outp and outn. One output rises while the other falls, so at every edge the PMOS device supplies the rising side and the NMOS device the falling side. The keepers return to the starved rails and not to vdd and vss, because unstarved keepers held the outputs against the starved current in the slowest band.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - L
     - Fins
   * - starving devices (N1, N2)
     - pmos_lvt, nmos_lvt
     - 42 nm
     - 60
   * - inverters (N3 to N6)
     - pmos_lvt, nmos_lvt
     - 21 nm
     - 10
   * - keepers (N7 to N10)
     - nmos_rvt, pmos_rvt
     - 21 nm
     - 2

At the window top the inverters limit the current as much as the starving devices do, so both were widened together when the product's tap loads made band 0 too slow at ss (failure note "Band 0 too slow at ss with the product's tap loads").

Band load
---------

Each band bit switches one MOS capacitor onto the stage output. The capacitor is an nmos_slvt device (L = 84 nm) with its gate on the output and its source and drain on a node x, and an nmos_lvt switch gated by the band bit connects x to vss. A 1 Mohm resistor (times ``res_scale``) from x to the output lets x follow the output while the switch is off, so no node floats and the capacitor then carries no charge. The body of the capacitor is on vss, so no device has every terminal but its gate on one node.

.. list-table::
   :header-rows: 1

   * - Bit
     - Capacitor fins
     - Switch fins
   * - band0
     - 6
     - 2
   * - band1
     - 12
     - 4
   * - band2
     - 24
     - 8

Band 0 (all bits low) is the fastest. A MOS capacitor was chosen over an ideal one because the ±20% spread of an ideal capacitor widened the slow end of the range between ss and ff until band 7 no longer swung at ss (failure note "Ideal band capacitors spread the slow end over corners"). ngspice warns of a singular matrix at the capacitors' internal nodes and finds the operating point by gmin stepping.

Bias
----

N1 (vctrl on its gate, 6.67 kohm in its source) sinks the reference current from the diode N2, which sets vbp. A 73.3 kohm resistor from vbp to vss adds a floor current, so the slowest band still switches at the bottom of the window. N3 copies half the current into the diode N4, which sets vbn. N2 and N4 are 1/10 and 1/20 of a 60-fin starving device, so the PMOS and NMOS starving currents match at ten times N2's current. N5 copies the current into the pump reference, the diode-connected N6 (nmos_rvt, 4 fins, L = 42 nm) whose gate and drain are vbcp.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Devices
   * - dstage
     - inp inn outp outn vbn vbp vdd vss
     - 10 transistors
   * - bandload
     - out band0 band1 band2 vss
     - 6 transistors, 3 resistors
   * - rbias
     - vctrl vbn vbp vbcp vdd vss
     - 6 transistors, 2 resistors
   * - dline
     - ckp ckn vbn vbp band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
     - 5 dstage, 10 bandload, route capacitors

``dline`` puts 2 fF of route load on every tap and 1 fF on vbn and vbp, all scaled by ``wire_scale``.

Line bench
----------

``benches/line.sp`` is a plain ngspice deck with ``benches/line_post.py`` as its post script. It runs the loaded line (``loaded_line`` in ``benches/loaded_line.spice``): the receiver with its dcc held at the centre trim (hold high, release and search low), pre with its band loads, the line and rbias, and on every tap the product's own loads, which are the next stage and its band load, two detector buffers (the phase detector's, real on ref and ph0, and the dcc's, real on ph0 and ph4, with dummies elsewhere), the samplers and window flops of ``detect`` with each output into a kit ``BUFx2_ASAP7_75t_R``, the pi at code 4 with an ``obuf`` and 10 fF on each output, the pi's dummy two taps on, an ``obuf`` with 10 fF on each tap and the route loads. The divider, the phase detector and its release retimer, the pump and the filter are left out, because they hang on ck, refd and fbd and never on a tap. vctrl is held by a source.

The forwarded clock is 200 mV peak differential about 0.375 V, driven through 50 ohm with 37.5 ps ramps (30 ps from 10% to 90%). It starts at its common mode, so the receiver's coupling capacitors hold their average charge from t = 0, and falls first. The band bits and the pi's code come through 100 ohm. The receiver's outputs are held high by ``.ic`` during the operating point, the taps get nodesets at the levels they hold while ref is high, the detector outputs get nodesets at 0, and every node carries 1 Gohm to ground (failure note "Line bench found no operating point with the product's cells"). Transients use trap with a 2 ps step ceiling (failure note "Product deck aborts at 3 and 4 ps step ceilings").

The deck's control block makes every read in one ngspice session, each from its own operating point. A read runs 5 periods at 3 GHz or 7 at 5 GHz. D is the time from a rising edge of ref to the matching rising edge of ph4 at vdd/2, paired by count, on each of the last three periods, and the read's delay is the limit of those three taken as a geometric series, because the starved rails take several periods to settle (failure note "Line reads short of the settled delay"). A read whose last two periods differ by more than 0.1 ps and that does not shrink by a steady ratio fails, and so does a read where ref or ph4 stays more than 10% of vdd away from a rail over its last three periods, except in the band search, where such a band reads late.

The reads, in order:

* at 3 GHz, every band at vctrl = 0.2 V and at vdd - 0.2 V (16 reads)
* at 5 GHz, band 0 at vdd - 0.2 V
* the band search at vdd/2, by the sequencer's rule: a binary search of three reads for the slowest band under 100 ps, then band 0 at vdd/2 if no band was early (band 0 is then taken if it is early at the window top)
* vctrl stepped by the secant rule in the chosen band until D is within 0.2 ps of 100 ps (the first step assumes 0.3 ns/V)
* 12 periods at that vctrl, whose waveforms give the tap figures over the last whole period

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay_min_ps, band0_top_ps
     - D in band 0 at vctrl = vdd - 0.2 V, 5 GHz
   * - delay_max_ps
     - D in band 7 at vctrl = 0.2 V, 3 GHz
   * - bottom_max_ps
     - largest D of any band at vctrl = 0.2 V, 3 GHz
   * - overlap_pct
     - smallest overlap of adjacent bands over the window at 3 GHz, as a share of the narrower band's span
   * - span_min_pct
     - smallest half span of a band at 3 GHz, as a share of its centre
   * - search_band, vctrl_search_v
     - the band that the search chose, and the vctrl where it holds 100 ps
   * - search_position
     - vctrl_search_v as a share of the window, 0 at 0.2 V and 1 at vdd - 0.2 V
   * - kdl_search_ns_per_v
     - dD/dvctrl from the last two reads of the vctrl search
   * - lock_delay_ps
     - D of the 12-period read at the lock point
   * - tap_gap0_ps ... tap_gap7_ps
     - time from the rising edge of ph[k] to that of ph[k+1] (ph7 to ph0 last), against an even grid of 25 ps
   * - tap_grid_ps
     - largest deviation of the eight rising edges from an even grid through their mean
   * - stage1_rise_ps ... stage4_fall_ps
     - delay of a stage's rising (falling) outputs after its rising (falling) inputs at vdd/2, mean of its true and complement halves; stage 1 runs from ref and refb
   * - pair0_skew_ps ... pair3_skew_ps
     - time from the rising edge of ph[k] to the falling edge of ph[k+4], wrapped to ±100 ps
   * - vbn_ripple_mv, vbp_ripple_mv
     - peak-to-peak of vbn and vbp over the last whole period at the lock point
   * - reads, cpu_min
     - the number of reads, and CPU minutes of ngspice's analyses (operating points and transients), which leave out its start-up of about a second

Line bench results
------------------

The figures below are from transistors on the schematic netlists (0.15 fF on every inner net), from ``signoff sim signoff/lulvane.toml line --corner CORNER -j 1`` in the run folders build/taps_line_tt, build/taps_line_ss and build/taps_line_ff, with every tap carrying the dcc's buffers and the interpolator's dummy.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - delay_min_ps
     - 56.48
     - 75.43
     - 43.92
   * - delay_max_ps
     - 222.7
     - 215.3
     - 215.9
   * - overlap_pct
     - 90.59
     - 87.71
     - 89.88
   * - span_min_pct
     - 35.85
     - 26.24
     - 38.46
   * - band0_top_ps
     - 56.48
     - 75.43
     - 43.92
   * - bottom_max_ps
     - 222.7
     - 215.3
     - 215.9
   * - search_band
     - 3
     - 1
     - 4
   * - vctrl_search_v
     - 0.3443
     - 0.3255
     - 0.3436
   * - search_position
     - 0.481
     - 0.4736
     - 0.4286
   * - kdl_search_ns_per_v
     - 0.3232
     - 0.2344
     - 0.3868
   * - lock_delay_ps
     - 100.1
     - 100
     - 99.82
   * - tap_gap0_ps
     - 25.12
     - 23.62
     - 26.19
   * - tap_gap1_ps
     - 26.65
     - 28.39
     - 25.62
   * - tap_gap2_ps
     - 24.14
     - 22.98
     - 24.62
   * - tap_gap3_ps
     - 25.94
     - 27.12
     - 25.24
   * - tap_gap4_ps
     - 21.95
     - 19.91
     - 23.41
   * - tap_gap5_ps
     - 25.96
     - 27.76
     - 24.91
   * - tap_gap6_ps
     - 24.56
     - 23.32
     - 25.05
   * - tap_gap7_ps
     - 25.67
     - 26.9
     - 24.97
   * - tap_grid_ps
     - 1.537
     - 2.687
     - 1.035
   * - stage1_rise_ps
     - 23.67
     - 21.81
     - 24.61
   * - stage1_fall_ps
     - 26.69
     - 28.63
     - 25.44
   * - stage2_rise_ps
     - 26.31
     - 28.07
     - 25.26
   * - stage2_fall_ps
     - 23.97
     - 22.57
     - 24.7
   * - stage3_rise_ps
     - 24.35
     - 23.15
     - 24.84
   * - stage3_fall_ps
     - 26.08
     - 27.41
     - 25.19
   * - stage4_rise_ps
     - 25.81
     - 27.01
     - 25.1
   * - stage4_fall_ps
     - 24.56
     - 23.74
     - 24.91
   * - pair0_skew_ps
     - -0.9638
     - -3.146
     - 0.2815
   * - pair1_skew_ps
     - 1.089
     - 1.566
     - 0.9072
   * - pair2_skew_ps
     - -1.802
     - -4.409
     - -0.2662
   * - pair3_skew_ps
     - 0.3885
     - 0.2284
     - 0.5812
   * - vbn_ripple_mv
     - 3.095
     - 2.806
     - 3.464
   * - vbp_ripple_mv
     - 2.594
     - 3.494
     - 1.72
   * - cpu_min
     - 25.45
     - 29.49
     - 18.16

Every row that the specification binds here is met at the three corners: delay_min_ps at most 100 ps, delay_max_ps at least 166.7 ps and overlap_pct at least 10%, and so are the project's rows on band 0 at the window top, the slow end, the bottom, the span and the search position. Band 0 at the ss window top is the closest, 75.43 ps against 80 ps, because the dcc's buffers and the interpolator's dummy add load to every tap.

Settled, the slow end of each band at 3 GHz lies 2 to 8 ps above the reads 4.75 periods into a run.

Gaps
~~~~

The gaps alternate between 20 to 24 ps after an even tap and 27 to 28 ps after an odd one at ss (22 to 25 ps and 26 to 27 ps at tt), because each stage's rising and falling delays differ by up to 6.8 ps at ss and 3.0 ps at tt, and a stage turns a skew between its inputs into the opposite skew between its outputs. Each quadrature tap is reached through alternate transitions, so the pairs of gaps that separate ph0, ph2, ph4 and ph6 differ much less. Those pair sums also carry the receiver's duty error, because the dcc is held at its centre trim in this bench. The even pairs' complements fall 1.0 and 1.8 ps before their taps rise at tt and 3.1 and 4.4 ps at ss, and within 0.3 ps of them at ff, where the stages' rise and fall differ by 0.8 ps at most. vbn and vbp ripple by 1.7 to 3.5 mV peak to peak at the lock point.

The bench takes 18 to 30 CPU minutes a corner against a share of 4, in 22 or 23 reads of the loaded line, each from its own operating point. The 16 reads at 3 GHz take about two thirds of it. Reads must run until the starved rails settle, so a shorter read would need a preset of the rails that only a settled run can give.

Comparison with the whole-product deck
--------------------------------------

The former bench ran the same cells as the present deck (the whole product less the divider, detector, pump and filter), with 72 points, each read 3.75 periods into its run at 5 GHz and 4.75 at 3 GHz. The present deck gives the same delays when it is read at the same period: the table compares the former figures (section Results of the Lulvane overview, from the CI run of commit a60a6b8) with the same figures computed from the second of the present deck's three 3 GHz periods, which is period 4, the one that the former bench read. Band 0 at the top settles within 0.01 ps, so its settled read is compared. The stated tolerance is 1 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, former
     - tt, present
     - ss, former
     - ss, present
     - ff, former
     - ff, present
   * - delay_min_ps
     - 52.32
     - 52.43
     - 69.74
     - 70.01
     - 40.57
     - 40.60
   * - delay_max_ps
     - 236.2
     - 236.23
     - 224.8
     - 224.80
     - 232
     - 231.99
   * - overlap_pct
     - 91.3
     - 91.28
     - 88.4
     - 88.40
     - 90.8
     - 90.84
   * - span_min_pct
     - 39.8
     - 39.77
     - 29
     - 28.99
     - 44.1
     - 44.10
   * - bottom_max_ps
     - 236.2
     - 236.23
     - 224.8
     - 224.80
     - 232
     - 231.99

Every figure lies within 0.27 ps or 0.04 percentage points of the former one, and at tt every one of the 16 band ends at 3 GHz lies within 0.27 ps of the former bench's delay table below.

Former bench's delay at tt
--------------------------

From the former bench's tt run, each point read 3.75 periods into its run at 5 GHz and 4.75 at 3 GHz (ps, transistors). A dash marks a point where the taps did not swing fully. ``scripts/plot_tuning.py`` plots such a table, which the model bench's sweep (``benches/line.py``) still writes, and ``doc/plots/tuning_tt.png`` was made from this run.

.. list-table::
   :header-rows: 1

   * - Band
     - 5 GHz, 0.20 V
     - 5 GHz, 0.30 V
     - 5 GHz, 0.35 V
     - 5 GHz, 0.40 V
     - 5 GHz, 0.50 V
     - 3 GHz, 0.20 V
     - 3 GHz, 0.50 V
   * - 0
     - 114.7
     - 85.9
     - 71.2
     - 61.7
     - 52.4
     - 123.6
     - 52.1
   * - 1
     - 127.0
     - 96.3
     - 80.4
     - 69.5
     - 58.7
     - 141.9
     - 58.3
   * - 2
     - 139.6
     - 107.1
     - 90.2
     - 78.1
     - 65.9
     - 159.5
     - 65.5
   * - 3
     - 151.1
     - 116.8
     - 98.6
     - 85.9
     - 72.6
     - 174.8
     - 72.2
   * - 4
     - \-
     - 128.0
     - 108.8
     - 95.1
     - 80.6
     - 193.9
     - 80.4
   * - 5
     - \-
     - 136.7
     - 116.8
     - 102.5
     - 87.2
     - 208.6
     - 87.3
   * - 6
     - \-
     - 145.5
     - 125.4
     - 110.5
     - 94.4
     - 223.3
     - 94.9
   * - 7
     - \-
     - 152.5
     - 132.8
     - 117.4
     - 100.7
     - 236.5
     - 101.9

The same run gave the pump reference (vbcp diode current) in band 0 at 5 GHz: 5.5, 8.0, 10.6, 13.9 and 20.5 uA at 0.20, 0.30, 0.35, 0.40 and 0.50 V.

Operating point
---------------

An exploratory ``.op`` of the conditioning stage, the line and rbias, with ideal clock levels and vctrl at vdd/2, converged at all eight band codes at tt, ss and ff (transistors), each after gmin stepping through the capacitors' singular internal nodes. Every read of the line bench found its operating point at the three corners.

Matching
--------

The starving devices are 60 fins, above the 48-fin floor, and the keepers are 2 fins. An exploratory run of the earlier 48-fin stage at tt, before the product's tap loads were in the bench, moved a stage edge by 1.72 ps (PMOS starving device) and 1.87 ps (NMOS) for a 10 mV threshold shift, and by 0.06 ps or less for a keeper. The present stage has not been run with mismatch, and the mismatch bench decides whether it meets the tap-error budget.

Not covered
-----------

The bench was not run with the input's duty at 48% and 52%, nor at the crossings of the specification's ranges (slow and cold, fast and hot at low supply). The pfd and the release retimer are left out, so refd and fbd miss their gate load, which reaches ph0 only through its detector buffer.
