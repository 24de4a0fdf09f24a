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

The forwarded clock is 200 mV peak differential about 0.375 V, driven through 50 ohm with 37.5 ps ramps (30 ps from 10% to 90%). It starts at its common mode, so the receiver's coupling capacitors hold their average charge from t = 0, and falls first. The band bits and the pi's code come through 100 ohm. The receiver's outputs are held high by ``.ic`` during the operating point, the taps get nodesets at the levels they hold while ref is high, the detector outputs get nodesets at 0, and every node carries 1 Gohm to ground (failure note "Line bench found no operating point with the product's cells"). Transients use trap with a 2 ps step ceiling (failure note "Product deck aborts at 3 and 4 ps step ceilings"). The deck asks for KLU, because with Sparse most operating points at ss were found only by source stepping at about 0.6 CPU minutes each (failure note "Line deck operating points at ss found only by source stepping"). Only the taps, ref, refb, vbn and vbp are saved.

The control block makes every read in one ngspice session. Reads follow one another in a running transient, which a stop at every period boundary pauses, so that the deck measures each read and sets the band bits and vctrl of the next one before it resumes. The settings change 25 ps before a rising input edge. A read whose band switches a bit off starts a new transient from its own operating point instead, because the capacitor whose bit went low drags the delay for nanoseconds (failure note "Stepped line reads dragged by a band bit switched off"). At 3 GHz a read lasts 3 periods at the top of the window, 4 at its bottom after a band step and 5 after vctrl falls to the bottom. At 5 GHz a read lasts 5 periods, and so does every read that starts from an operating point, counting the period in which its bits switch on. A read that has not settled by the rule below at the end of its periods runs on one period at a time, up to 6 more, so a bias that settles more slowly lengthens the reads instead of failing them.

D is the time from a rising edge of ref at vdd/2 to the next rising edge of ph4, on each of the last three periods of a read, and the read's delay is the limit of those three taken as a geometric series, because the starved rails take several periods to settle (failure note "Line reads short of the settled delay"). A read whose last two periods differ by more than 0.1 ps and that does not shrink by a steady ratio fails, and so does a read where ref or ph4 stays more than 10% of vdd away from a rail over its last three periods, except in the band search, where such a band reads late. A pair whose ph4 edge comes after the next read has begun (D above T - 25 ps less the delay from the input edge to ref) reads late in the band search and fails elsewhere. After every pause the deck checks that the transient reached it, because ngspice ends an aborted transient with exit code 0 and a resume would start it again.

The reads, in order:

* at 3 GHz, every band at vctrl = 0.2 V and at vdd - 0.2 V (16 reads), in three chains in which bits only switch on: bands 0, 1, 3 and 7, then 2 and 6, then 4 and 5, each band at both ends of the window before the next
* at 5 GHz, from a new operating point, band 0 at vdd - 0.2 V
* the band search at vdd/2, by the sequencer's rule: a binary search of three reads for the slowest band under 100 ps, then band 0 at vdd/2 if no band was early (band 0 is then taken if it is early at the window top)
* vctrl stepped by the secant rule in the chosen band until D is within 0.2 ps of 100 ps (the first step assumes 0.3 ns/V)
* 2 more periods at that vctrl, whose waveforms give the tap figures over the last whole period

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
     - D of the last read, at the lock point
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
   * - vbn_ripple_5ghz_mv, vbn_ripple_10ghz_mv, vbp_ripple_5ghz_mv, vbp_ripple_10ghz_mv
     - amplitude of the 5 GHz and 10 GHz components of vbn and vbp, a Fourier sum over the last two periods at the lock point
   * - reads, cpu_min
     - the number of reads, and the user and system CPU minutes of the ngspice process, read from /proc at the end of the deck

Bias ripple
-----------

The design review (case R24) asks that the line's bias be held so that its ripple is under about 1 mV. It names no frequency, and its finding gives the ripple as the swing of vbn and vbp over each period, with the 10 GHz part quoted beside it. The 1 mV therefore applies to the peak-to-peak figures, vbn_ripple_mv and vbp_ripple_mv, and the components at 5 and 10 GHz show where that swing sits. The line's eight stage edges a period kick the bias at 40 GHz, which every stage meets at the same level. A component that is not a multiple of 40 GHz, such as the 10 GHz part that pre and the dummy stage gave when they shared the bias, puts each stage's edges at a bias of their own.

The components are taken over the last two periods of the lock read, which stay at one vctrl and one band. The waveform is resampled evenly at 4000 points a period and summed against each harmonic over exactly two periods, so no other harmonic leaks in. A component is the amplitude of its sine, half of its own peak-to-peak swing.

Line bench results
------------------

The figures below are from transistors on the schematic netlists (0.15 fF on every inner net). The CI run is the fresh-clone sign-off run of 44e6e0b (``signoff run -j 8``), whose deck had neither KLU nor the read extension. The cut deck ran once at each corner with ``signoff sim signoff/lulvane.toml line --corner CORNER -j 1`` in build/line_cut_tt2, build/line_cut_ss2 and build/line_cut_ff2, on netlists that differ from 44e6e0b only in two text labels of rbias. The CI run printed no ripple components, so its components in the table come from this post script run on that run's lock-point waveform. No transient aborted, and no read of the cut deck needed a period beyond its base count.

The extension was tried on a copy of the tt deck with a base count of 3 and the ratio bound lowered to 0.1, so that most reads had to run on. Reads then ran 3 to 4 periods longer until their last two periods agreed within 0.1 ps, and each next read continued from the right period (build/exttest, run2.log, stopped after five reads).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, CI run
     - tt, cut deck
     - ss, CI run
     - ss, cut deck
     - ff, CI run
     - ff, cut deck
   * - delay_min_ps
     - 56.49
     - 56.49
     - 75.45
     - 75.45
     - 43.91
     - 43.91
   * - delay_max_ps
     - 222.2
     - 222.2
     - 215
     - 215
     - 215.4
     - 215.4
   * - overlap_pct
     - 90.62
     - 90.62
     - 87.71
     - 87.71
     - 89.85
     - 89.85
   * - span_min_pct
     - 35.85
     - 35.85
     - 26.24
     - 26.24
     - 38.48
     - 38.48
   * - band0_top_ps
     - 56.49
     - 56.49
     - 75.45
     - 75.45
     - 43.91
     - 43.91
   * - bottom_max_ps
     - 222.2
     - 222.2
     - 215
     - 215
     - 215.4
     - 215.4
   * - search_band
     - 3
     - 3
     - 1
     - 1
     - 4
     - 4
   * - vctrl_search_v
     - 0.3443
     - 0.3443
     - 0.3254
     - 0.3254
     - 0.3432
     - 0.3432
   * - search_position
     - 0.4809
     - 0.4809
     - 0.4732
     - 0.4732
     - 0.4274
     - 0.4274
   * - kdl_search_ns_per_v
     - 0.3192
     - 0.3192
     - 0.2261
     - 0.2261
     - 0.3389
     - 0.3389
   * - lock_delay_ps
     - 100.1
     - 100.1
     - 100
     - 100
     - 99.96
     - 99.96
   * - tap_gap0_ps
     - 25.01
     - 25.01
     - 23.53
     - 23.53
     - 25.95
     - 25.95
   * - tap_gap1_ps
     - 26.68
     - 26.68
     - 28.42
     - 28.42
     - 25.69
     - 25.69
   * - tap_gap2_ps
     - 24.12
     - 24.12
     - 22.97
     - 22.97
     - 24.64
     - 24.64
   * - tap_gap3_ps
     - 25.96
     - 25.96
     - 27.14
     - 27.14
     - 25.3
     - 25.3
   * - tap_gap4_ps
     - 22
     - 22
     - 19.94
     - 19.94
     - 23.36
     - 23.36
   * - tap_gap5_ps
     - 25.99
     - 25.99
     - 27.77
     - 27.77
     - 24.97
     - 24.97
   * - tap_gap6_ps
     - 24.54
     - 24.54
     - 23.33
     - 23.33
     - 25.07
     - 25.07
   * - tap_gap7_ps
     - 25.69
     - 25.69
     - 26.91
     - 26.91
     - 25.02
     - 25.02
   * - tap_grid_ps
     - 1.508
     - 1.508
     - 2.671
     - 2.671
     - 0.9846
     - 0.9846
   * - stage1_rise_ps
     - 23.64
     - 23.64
     - 21.8
     - 21.8
     - 24.61
     - 24.61
   * - stage1_fall_ps
     - 26.72
     - 26.72
     - 28.66
     - 28.66
     - 25.52
     - 25.52
   * - stage2_rise_ps
     - 26.34
     - 26.34
     - 28.1
     - 28.1
     - 25.33
     - 25.33
   * - stage2_fall_ps
     - 23.95
     - 23.95
     - 22.56
     - 22.56
     - 24.71
     - 24.71
   * - stage3_rise_ps
     - 24.33
     - 24.33
     - 23.15
     - 23.15
     - 24.86
     - 24.86
   * - stage3_fall_ps
     - 26.1
     - 26.1
     - 27.43
     - 27.43
     - 25.26
     - 25.26
   * - stage4_rise_ps
     - 25.83
     - 25.83
     - 27.03
     - 27.03
     - 25.16
     - 25.16
   * - stage4_fall_ps
     - 24.54
     - 24.54
     - 23.73
     - 23.73
     - 24.93
     - 24.93
   * - pair0_skew_ps
     - -0.9719
     - -0.9719
     - -3.15
     - -3.15
     - 0.267
     - 0.267
   * - pair1_skew_ps
     - 1.123
     - 1.123
     - 1.592
     - 1.592
     - 0.9454
     - 0.9454
   * - pair2_skew_ps
     - -1.831
     - -1.831
     - -4.434
     - -4.434
     - -0.3067
     - -0.3067
   * - pair3_skew_ps
     - 0.407
     - 0.407
     - 0.2418
     - 0.2418
     - 0.5967
     - 0.5967
   * - vbn_ripple_mv
     - 3.037
     - 3.037
     - 2.788
     - 2.788
     - 3.437
     - 3.437
   * - vbn_ripple_5ghz_mv
     - 0.3326
     - 0.3326
     - 0.3808
     - 0.3808
     - 0.3152
     - 0.3152
   * - vbn_ripple_10ghz_mv
     - 0.1775
     - 0.1775
     - 0.2894
     - 0.2894
     - 0.05299
     - 0.05299
   * - vbp_ripple_mv
     - 2.557
     - 2.557
     - 3.465
     - 3.465
     - 1.615
     - 1.615
   * - vbp_ripple_5ghz_mv
     - 0.4496
     - 0.4496
     - 0.555
     - 0.555
     - 0.3952
     - 0.3952
   * - vbp_ripple_10ghz_mv
     - 0.1847
     - 0.1847
     - 0.3216
     - 0.3216
     - 0.0378
     - 0.0378
   * - reads
     - 22
     - 22
     - 23
     - 23
     - 24
     - 24
   * - cpu_min
     - 9.985
     - 9.592
     - 13.229
     - 9.318
     - 11.112
     - 10.832

Every read of the cut deck lies within 2 fs of the same read of the CI run, over the 16 band ends at 3 GHz, band 0 at the top of the window and the search reads at 5 GHz, so every figure is the same to the digits printed. Every row that the specification binds here is met at the three corners (delay_min_ps at most 100 ps, delay_max_ps at least 166.7 ps, overlap_pct at least 10%), and so are the project's rows on band 0 at the window top, the slow end, the bottom, the span and the search position. Band 0 at the ss window top is the closest, 75.45 ps against 80 ps.

The gaps alternate between 19.9 and 23.5 ps after an even tap and 26.9 to 28.4 ps after an odd one at ss (22.0 to 25.0 ps and 25.7 to 26.7 ps at tt), because each stage's rising and falling delays differ by up to 6.9 ps at ss and 3.1 ps at tt, and a stage turns a skew between its inputs into the opposite skew between its outputs. At ff they differ by 0.9 ps at most and no rising edge is more than 0.98 ps off an even grid. The even pairs' complements fall 0.97 and 1.83 ps before their taps rise at tt and 3.15 and 4.43 ps at ss, and within 0.31 ps of them at ff.

vbn and vbp swing by 1.6 to 3.5 mV peak to peak at the lock point, so the ripple that R24 bounds at about 1 mV is not met at any corner. Their components at 5 GHz are 0.32 to 0.56 mV and those at 10 GHz 0.04 to 0.32 mV. An exploratory Fourier sum of harmonics 1 to 16 over the same two periods of the tt run put the largest component of vbn at 40 GHz (1.06 mV), the rate of the line's own eight edges, and those of vbp at 5 GHz and 40 GHz (0.45 and 0.44 mV).

CPU time
--------

.. list-table:: CPU minutes of the line bench (cpu_min)
   :header-rows: 1

   * - Deck
     - tt
     - ss
     - ff
   * - CI run of 44e6e0b (Sparse)
     - 9.99
     - 13.23
     - 11.11
   * - cut deck (KLU)
     - 9.59
     - 9.32
     - 10.83

The CI run ran eight simulations at once, and the cut deck's runs shared the machine with about eight simulations of other work, so a difference of a few percent lies within the spread of CPU time. The cut at ss comes from the operating points (failure note "Line deck operating points at ss found only by source stepping"). The share of 4 CPU minutes is not reached at any corner.

The loaded line costs 23 to 25 s of CPU a nanosecond at the 2 ps ceiling (exploratory runs build/exp/a3 and c1 at tt, a3 with 1176 time points for 2.16 ns, 3.75 Newton iterations a point and 85% of the time in device evaluation). The 16 band ends at 3 GHz take 63 periods (21 ns) and the 5 GHz reads 27 to 37 periods, and neither the read counts nor the order can be cut without reading some point less settled:

* A read needs three periods for the settling rule. A top read settles within the first of them, so its three are the least.
* With three periods for every read, the geometric rule still accepted the bottom reads, but a first period far from the settled delay made the limit short. Band 2 at 0.2 V from its operating point read 108.66, 144.56 and 150.41 ps, a limit of 151.54 ps against 153.42 ps in the CI run (copy of the tt deck in build/exttest, stopped after ten reads).
* A bottom read after a band step still moved 0.2 ps between its third and fourth periods (band 1 at 0.2 V after band 0, build/exp/c1), and one after vctrl falls moved 1.2 ps between its fourth and fifth periods, the last two that the deck reads (band 7, build/exp/c2).
* A bottom read from an operating point ran about one period ahead of one after a fall (band 7 at 0.2 V, build/exp/a3 against c2), which its operating point and the period before its bits switch cost again. Chains without falls need six transients instead of three, so they gain nothing.
* Switching a fresh transient's bits on one period earlier read band 0 at 0.2 V at 115.78, 117.90 and 118.46 ps against 117.90, 118.46 and 118.60 ps, one period less settled, because the line settles from the start of the transient and not from the switch (build/line_cut_tt1, stopped after three reads). It was not kept.
* A 4 ps ceiling with KLU aborted at ff at 235 ps with the trouble at inp, and again at 422 ps with 20 fF on each input node (build/exp/f4 and f4c), as in the failure note on step ceilings.
* ``abstol=1e-10``, ``vntol=1e-5``, the default ``itl4`` and ``bypass=1`` each left the Newton iterations at 3029 to 3063 for 816 time points (build/exp/p_abstol, p_vntol, p_itl4 and p_byp).

The share therefore needs the loaded line to cost less than half as much a nanosecond, or fewer cells on its taps, which the bench must keep.

Stepped deck against the per-read deck
--------------------------------------

The deck before this one (commit 4cb9f9e) ran every read from its own operating point, 5 periods at 3 GHz and 7 at 5 GHz, and its lock read for 12 periods, with the same read rule and the same search. Both decks were run once at each corner on the same netlists. The per-read deck ran in build/line_runs/old_tt, old_ss and old_ff, the last from a copy of the configuration (build/line_runs/old.toml) that names the per-read deck and its post script. The stepped deck ran in build/line_runs/new_tt3, new_ss3 and new_ff3, before the taps were loaded alike.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, per read
     - tt, stepped
     - ss, per read
     - ss, stepped
     - ff, per read
     - ff, stepped
   * - delay_min_ps
     - 51.6
     - 51.55
     - 69.15
     - 69.18
     - 40.07
     - 40.06
   * - delay_max_ps
     - 213.9
     - 213.5
     - 205.4
     - 205.1
     - 207.8
     - 207.4
   * - overlap_pct
     - 89.46
     - 89.5
     - 86.43
     - 86.43
     - 88.56
     - 88.63
   * - span_min_pct
     - 34.96
     - 34.94
     - 25.58
     - 25.57
     - 37.36
     - 37.33
   * - band0_top_ps
     - 51.6
     - 51.55
     - 69.15
     - 69.18
     - 40.07
     - 40.06
   * - bottom_max_ps
     - 213.9
     - 213.5
     - 205.4
     - 205.1
     - 207.8
     - 207.4
   * - search_band
     - 3
     - 3
     - 2
     - 2
     - 5
     - 5
   * - vctrl_search_v
     - 0.3254
     - 0.3253
     - 0.3312
     - 0.3313
     - 0.3514
     - 0.3514
   * - search_position
     - 0.4179
     - 0.4175
     - 0.4953
     - 0.4954
     - 0.452
     - 0.4518
   * - kdl_search_ns_per_v
     - 0.3771
     - 0.384
     - 0.2239
     - 0.2294
     - 0.3683
     - 0.3853
   * - lock_delay_ps
     - 99.86
     - 99.85
     - 99.89
     - 99.9
     - 99.91
     - 99.9
   * - tap_gap0_ps
     - 25.36
     - 25.12
     - 23.91
     - 24.06
     - 26.2
     - 26.06
   * - tap_gap1_ps
     - 26.37
     - 26.43
     - 28.08
     - 28.02
     - 25.43
     - 25.46
   * - tap_gap2_ps
     - 23.94
     - 23.9
     - 22.83
     - 22.86
     - 24.49
     - 24.47
   * - tap_gap3_ps
     - 26.21
     - 26.26
     - 27.33
     - 27.29
     - 25.54
     - 25.57
   * - tap_gap4_ps
     - 22.21
     - 22.31
     - 20.19
     - 20.13
     - 23.46
     - 23.52
   * - tap_gap5_ps
     - 25.59
     - 25.65
     - 27.4
     - 27.38
     - 24.69
     - 24.71
   * - tap_gap6_ps
     - 24.41
     - 24.38
     - 23.18
     - 23.18
     - 24.93
     - 24.93
   * - tap_gap7_ps
     - 25.91
     - 25.95
     - 27.09
     - 27.08
     - 25.25
     - 25.27
   * - tap_grid_ps
     - 1.564
     - 1.511
     - 2.412
     - 2.436
     - 1.003
     - 0.9728
   * - stage1_rise_ps
     - 23.65
     - 23.59
     - 21.96
     - 22
     - 24.71
     - 24.68
   * - stage1_fall_ps
     - 26.48
     - 26.57
     - 28.52
     - 28.48
     - 25.25
     - 25.29
   * - stage2_rise_ps
     - 25.98
     - 26.04
     - 27.74
     - 27.7
     - 25.06
     - 25.09
   * - stage2_fall_ps
     - 23.84
     - 23.79
     - 22.39
     - 22.41
     - 24.65
     - 24.63
   * - stage3_rise_ps
     - 24.17
     - 24.14
     - 23
     - 23.02
     - 24.71
     - 24.7
   * - stage3_fall_ps
     - 25.78
     - 25.84
     - 27.12
     - 27.09
     - 25.02
     - 25.05
   * - stage4_rise_ps
     - 26.06
     - 26.1
     - 27.21
     - 27.19
     - 25.4
     - 25.42
   * - stage4_fall_ps
     - 24.59
     - 24.57
     - 23.77
     - 23.79
     - 25
     - 24.99
   * - pair0_skew_ps
     - -1.112
     - -1.134
     - -2.439
     - -2.44
     - 0.975
     - 0.9633
   * - pair1_skew_ps
     - 1.092
     - 1.163
     - 2.438
     - 2.387
     - 1.71
     - 1.748
   * - pair2_skew_ps
     - -1.67
     - -1.73
     - -3.424
     - -3.372
     - 0.6723
     - 0.6419
   * - pair3_skew_ps
     - 0.4652
     - 0.5045
     - 1.101
     - 1.075
     - 1.491
     - 1.511
   * - vbn_ripple_mv
     - 3.18
     - 3.093
     - 2.936
     - 2.909
     - 3.609
     - 3.56
   * - vbp_ripple_mv
     - 2.351
     - 2.208
     - 2.968
     - 3.002
     - 2.008
     - 1.924
   * - reads
     - 23
     - 23
     - 22
     - 22
     - 23
     - 23

Every line delay of the stepped deck lies within 0.38 ps of the per-read deck's, over the 16 band ends at 3 GHz, band 0 at the top of the window and the search reads at 5 GHz. The largest difference is 0.37, 0.23 and 0.38 ps at tt, ss and ff, each at the bottom of band 7, which is read after vctrl falls from the top. Both decks chose the same band at every corner, with vctrl within 0.1 mV, and the tap figures agree within 0.24 ps. kdl_search_ns_per_v differs by 1.8% at tt, 2.5% at ss and 4.6% at ff, because it is the slope between the last two reads of the vctrl search, which start from slightly different delays.

At ff the per-read deck's read of band 4 at vdd/2 (5 GHz) found no operating point ("Transient op failed, timestep too small"), so signoff voided that run. Its figures above were computed by running its post script by hand on the run's log (post_by_hand.log in its run folder). That deck also took the failed read as early with a delay of 0, because a failed measure keeps its old value, and reached band 5 through it (failure note "Per-read line deck misreads a failed operating point"). The stepped deck reads band 4 there at 85.9 ps in its running transient and takes the same band.

.. list-table:: CPU minutes
   :header-rows: 1

   * - Deck
     - tt
     - ss
     - ff
   * - per read, printed cpu_min
     - 15.76
     - 25.14
     - 17.07
   * - per read, user and system time of signoff sim
     - 15.53
     - 23.54
     - 15.92
   * - stepped, printed cpu_min
     - 9.60
     - 11.40
     - 9.68
   * - stepped, user and system time of signoff sim
     - 9.66
     - 11.47
     - 9.74

The per-read deck printed the sum of ngspice's analysis times, which is wall-clock time in this ngspice (failure note "rusage gives wall-clock time"), and the stepped deck prints the user and system time of its ngspice process. The run at ss used the post script of the stepped deck, which no longer prints that sum, so its figure was summed from the run's log, and the figure at ff comes from the post script run by hand. The time of ``signoff sim`` includes signoff's own start and the post script, under 0.1 CPU minutes.

Former bench's delay at tt
--------------------------

From the former bench's tt run, each point read 3.75 periods into its run at 5 GHz and 4.75 at 3 GHz (ps, transistors). A dash marks a point where the taps did not swing fully. ``scripts/plot_tuning.py`` plots such a table, and ``doc/plots/tuning_tt.png`` was made from this run. No bench of the present revision writes the table.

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
