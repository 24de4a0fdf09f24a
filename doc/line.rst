Delay line
==========

The line (``dline``) is four differential current-starved stages (``dstage``) in series, followed by a dummy stage that loads ph4 and ph0 as every other tap is loaded by its next stage. Stage k drives ph[k] on its true output and ph[k+4] on its complement, so ph4 is the input delayed by D and ph0 is its inverse. Every stage output, the dummy's included, carries a band load (``bandload``). The replica bias (``rbias``) turns vctrl into the starving gate voltages vbn and vbp and into the pump reference vbcp. A higher vctrl gives more current and a shorter delay.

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

The ``line`` bench runs the product itself. It instantiates ``lulvane`` from ``circuits/lulvane.spice`` with ``dll_core`` taken from ``circuits/dll_core.spice`` at the time the deck is built, less the divider, its dummy detector buffer, the detector, the release retimer, the pump and the filter capacitor. Those blocks hang on ck, refd and fbd and never on a tap, and leaving them out saves about a third of the CPU. Every tap therefore carries exactly the product's cells: the next stage, its band load, a detector buffer (the real one on ph0, a dummy elsewhere), the clock pin of one order sampler and the data pin of another, the interpolator's input pair, an output buffer with 10 fF, the dcc inputs on ph0 and ph4, and the route loads. The early/late, lag and window flops and the window delays stay on refd and fbd.

The forwarded clock is 200 mV peak differential about 0.375 V, driven through 50 ohm with 37.5 ps ramps (30 ps from 10% to 90%), into the receiver and the conditioning stage. vctrl is held by a source. The band bits and the static controls come through 100 ohm (rel, lead_q, force_top and force_mid low, dcc_hold high so trim sits at its centre, interpolator at code 4). The input starts at its common mode, so the receiver's coupling capacitors hold their average charge from t = 0, and falls first.

The bench needs three aids to find an operating point (failure note "Line bench found no operating point with the product's cells"). The receiver's outputs are held high by ``.ic`` during the operating point, the taps get nodesets at the levels they hold while ref is high, and every node carries 1 Gohm to ground. Transients use trap with a 2 ps step ceiling and ``itl4=100``. Ceilings of 3 and 4 ps aborted, and at ff a few points abort at 2 ps, so every point whose transient aborted or whose operating point failed is run once more alone with a 1 ps ceiling (failure note "Product deck aborts at 3 and 4 ps step ceilings"). The bench prints the count as rerun_points, and it fails when a rerun aborts too or when ngspice exits with an error.

The sweep runs as four ngspice sessions of two consecutive bands each (``part0`` to ``part3`` in the run folder), started together with one thread each. Each session reruns its own aborted points, and a session that exits with an error, a rerun that aborts too or a missing point file fails the bench. The split leaves every point unchanged. The tt run build/h_par/line_tt (transistors, schematic netlists) matches the single-session run build/s3/line_tt within 0.0001 ps at all 72 points, although build/s3/line_tt ran without ngspice's ``klu`` solver. It took 6.3 minutes of wall time for 22.9 CPU minutes, which the bench prints as cpu_min.

D is the time from a rising edge of ref to the matching rising edge of ph4, at vdd/2, paired by count from a start where both sit at one level. It is taken on the last pair whose ref edge comes after the settling time, 2.25 cycles into a 3.75-cycle run at 5 GHz and 3.25 cycles into a 4.75-cycle run at 3 GHz. A point where ref or ph4 fails to reach 10% of either rail after that has no delay. At 5 GHz the bench sweeps vctrl over 7 points from 0.2 V to vdd - 0.2 V in every band, and at 3 GHz it runs the two ends of the window. Each point runs from its own operating point, since the bias takes about a nanosecond to settle after a step of vctrl.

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
   * - search_band
     - the band search's choice at 5 GHz: the slowest band whose D at vctrl = vdd/2 is below 100 ps (a point that did not swing reads late), or band 0 if none is and band 0 is below 100 ps at the window top
   * - vctrl_search_v, kdl_search_ns_per_v
     - vctrl and dD/dvctrl where the search band holds 100 ps (quadratic through the three nearest points)
   * - search_position
     - vctrl_search_v as a share of the window, 0 at 0.2 V and 1 at vdd - 0.2 V
   * - lock_band, vctrl_at_100ps_v, kdl_ns_per_v
     - the band whose 100 ps point lies nearest vdd/2, and vctrl and dD/dvctrl there
   * - ibias_ua, icp_ref_ua
     - supply current of rbias and current of the vbcp diode at the search band's 100 ps point
   * - cpu_min
     - CPU minutes of the bench's ngspice processes

The bench writes the table D(vctrl, band, frequency) as ``line_table.csv`` in its run folder, and the model's fit runs the same decks through ``sweep_jobs`` and reads them with ``collect``. ``scripts/plot_tuning.py`` plots the table, and ``doc/plots/tuning_tt.png`` was made from the tt run below.

Results
-------

The tt and ss columns come from runs of ``signoff sim <config> line --corner CORNER -j 1`` on transistors (schematic netlists with 0.15 fF on every inner net). The configuration was a copy of ``signoff/lulvane.toml`` with the bench's cell list extended, and those runs used copies of the circuits in which ``dll_core`` already passed the band bits to ``detect``, made while the two files disagreed on that port list. They ran before ``itl4=100`` and the reruns at 1 ps were added, and no point of theirs aborted. A later tt run on the present circuits and cells, stopped by its 30-minute limit after 62 of its 72 points, reproduced every 5 GHz point within 0.1 ps. The ff column comes from the bench's own deck and measurement code run outside signoff in two halves (5 GHz and 3 GHz) at once, on the ff header and cells of a signoff run. The figures were computed from each run's table by the present measurement code, and the CPU is that of one thread (tt and ss estimated from the ngspice process's CPU clock part way through, ff the sum of the two halves, five of whose points were rerun at 1 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - delay_min_ps
     - 52.38
     - 69.82
     - 40.60
   * - delay_max_ps
     - 236.46
     - 224.97
     - 231.96
   * - overlap_pct
     - 91.3
     - 88.4
     - 90.8
   * - span_min_pct
     - 39.8
     - 29.0
     - 44.1
   * - bottom_max_ps
     - 236.46
     - 224.97
     - 231.96
   * - search_band
     - 3
     - 1
     - 4
   * - vctrl_search_v
     - 0.3463
     - 0.3136
     - 0.3533
   * - search_position
     - 0.488
     - 0.429
     - 0.458
   * - kdl_search_ns_per_v
     - 0.317
     - 0.253
     - 0.340
   * - lock_band
     - 3
     - 1
     - 5
   * - vctrl_at_100ps_v
     - 0.3463
     - 0.3136
     - 0.3801
   * - kdl_ns_per_v
     - 0.317
     - 0.253
     - 0.297
   * - ibias_ua
     - 31.23
     - 23.20
     - 41.52
   * - icp_ref_ua
     - 11.07
     - 8.13
     - 14.81
   * - CPU (min)
     - about 22
     - about 20
     - 27

Every row that the specification binds here is met at the three corners: delay_min_ps at most 100 ps, delay_max_ps at least 166.7 ps and overlap_pct at least 10%. Band 0 stays under 80 ps at the ss window top, the slowest band is above 190 ps at the window bottom and no band reaches 400 ps there.

The search band holds 100 ps just below mid-window at every corner, because the next slower band already reads late there. Adjacent bands differ by 6 to 16% at mid-window, so the lock point sits at most one band step below vdd/2 (36 mV at ss, the largest). A drift of 3% in delay moves it by 9 to 12 mV, under a quarter of the window (66 mV at ss) at every corner.

Delay at tt
-----------

From the tt run above (ps, transistors). A dash marks a point where the taps did not swing fully.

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

The same run gives the pump reference (vbcp diode current) in band 0 at 5 GHz: 5.5, 8.0, 10.6, 13.9 and 20.5 uA at 0.20, 0.30, 0.35, 0.40 and 0.50 V.

Operating point
---------------

An exploratory ``.op`` of the conditioning stage, the line and rbias, with ideal clock levels and vctrl at vdd/2, converged at all eight band codes at tt, ss and ff (transistors), each after gmin stepping through the capacitors' singular internal nodes. Every point of the line bench found its operating point at the three corners.

Matching
--------

The starving devices are 60 fins, above the 48-fin floor, and the keepers are 2 fins. An exploratory run of the earlier 48-fin stage at tt, before the product's tap loads were in the bench, moved a stage edge by 1.72 ps (PMOS starving device) and 1.87 ps (NMOS) for a 10 mV threshold shift, and by 0.06 ps or less for a keeper. The present stage has not been run with mismatch, and the mismatch bench decides whether it meets the tap-error budget.

Not covered
-----------

No whole signoff run of the bench at ff with the present code has completed. The bench was not run with the input's duty at 48% and 52%, nor at the crossings of the specification's ranges (slow and cold, fast and hot at low supply). The pfd and the release retimer are left out, so refd and fbd miss their gate load, which reaches ph0 only through its detector buffer.
