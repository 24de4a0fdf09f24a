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
     - 48
   * - inverters (N3 to N6)
     - pmos_lvt, nmos_lvt
     - 21 nm
     - 8
   * - keepers (N7 to N10)
     - nmos_rvt, pmos_rvt
     - 21 nm
     - 2

Band load
---------

A band load is three PMOS capacitors (pmos_slvt, L = 84 nm) of 6, 12 and 24 fins with their gates on the stage output and their source, drain and body on band0, band1 and band2. A bit at vdd lets the channel form over most of the swing and adds the gate capacitance, and a bit at 0 leaves only the overlap and fringe capacitance. Band 0 (all bits low) is the fastest. The long channel gives about 0.14 fF a fin when on against 0.023 fF when off. A switch in series with an ideal capacitor was tried first and dropped, because ten floating capacitor nodes broke the operating point.

Bias
----

N1 (vctrl on its gate, 6.67 kohm in its source) sinks the reference current from the diode N2, which sets vbp. A 73.3 kohm resistor from vbp to vss adds a floor current, so the slowest band still switches at the bottom of the window. N3 copies half the current into the diode N4, which sets vbn. N2 and N4 are 1/8 and 1/16 of a 48-fin starving device, so the PMOS and NMOS starving currents match. N5 copies the current into the pump reference, the diode-connected N6 (nmos_rvt, 4 fins, L = 42 nm) whose gate and drain are vbcp.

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
     - 3 transistors
   * - rbias
     - vctrl vbn vbp vbcp vdd vss
     - 6 transistors, 2 resistors
   * - dline
     - ckp ckn vbn vbp band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
     - 5 dstage, 10 bandload, route capacitors

``dline`` puts 2 fF of route load on every tap and 1 fF on vbn and vbp, all scaled by ``wire_scale``.

Line bench
----------

The ``line`` bench drives ckp and ckn from two CMOS inverters (8+8 fins) fed by 15 ps pulse sources through 100 ohm, and drives vctrl into rbias from a source. Each tap carries its next stage and, in place of the interpolator input, output buffer, sampler and detector buffer, two inverters of 4+4 and 2+2 fins. The receiver and the duty-correction loop are not in this bench. The receiver is AC coupled with a 4 ns time constant, which the short per-point transients would not settle.

D is the time from a rising edge of ckp to the matching rising edge of ph4, at vdd/2, paired by count from a start with both low. It is taken on the last pair of a 5-cycle run at 5 GHz and a 4.5-cycle run at 3 GHz, and the first 2.5 cycles are not used. A point where ckp or ph4 fails to reach 10% of either rail after that has no delay. The bench sweeps vctrl over 7 points from 0.2 V to vdd - 0.2 V in every band at both frequencies, with trap and a 2 ps step ceiling. A 4 ps ceiling made ngspice abort with "Timestep too small" at random points, and the bench fails when its log shows an aborted transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay_min_ps
     - D in band 0 at vctrl = vdd - 0.2 V, 5 GHz
   * - delay_max_ps
     - D in band 7 at vctrl = 0.2 V, 3 GHz
   * - overlap_pct
     - smallest overlap of adjacent bands over the window at 3 GHz, as a share of the narrower band's span
   * - span_min_pct
     - smallest half span of a band at 3 GHz, as a share of its centre
   * - lock_band
     - the band whose 100 ps point at 5 GHz lies nearest vdd/2
   * - vctrl_at_100ps_v, kdl_ns_per_v
     - vctrl and dD/dvctrl of the line at 100 ps in that band (quadratic through the three nearest points)
   * - ibias_ua, icp_ref_ua
     - supply current of rbias and current of the vbcp diode at that point
   * - search_band, vctrl_search_v, kdl_search_ns_per_v
     - the slowest band whose delay at the window top is below 100 ps at 5 GHz (the band search's choice), and vctrl and K_DL where that band holds 100 ps

The bench writes the table D(vctrl, band, frequency) as ``line_table.csv`` in its run folder. ``scripts/plot_tuning.py`` plots it, and ``doc/plots/tuning_tt.png`` was made from the tt run below.

Results at tt
-------------

From ``signoff sim <config> line --corner tt`` (transistors, schematic netlists with 0.15 fF on every inner net). A dash marks a point where the taps did not swing fully at 5 GHz.

.. list-table::
   :header-rows: 1

   * - Band
     - 5 GHz, 0.2 V (ps)
     - 5 GHz, 0.35 V (ps)
     - 5 GHz, 0.5 V (ps)
     - 3 GHz, 0.2 V (ps)
     - 3 GHz, 0.35 V (ps)
     - 3 GHz, 0.5 V (ps)
   * - 0
     - 133.2
     - 81.0
     - 58.3
     - 139.3
     - 77.3
     - 57.6
   * - 1
     - 150.8
     - 93.4
     - 67.3
     - 162.0
     - 90.4
     - 66.3
   * - 2
     - 168.4
     - 105.8
     - 76.4
     - 183.4
     - 104.0
     - 75.1
   * - 3
     - \-
     - 117.7
     - 85.2
     - 204.2
     - 118.0
     - 84.0
   * - 4
     - \-
     - 129.7
     - 93.8
     - 225.7
     - 131.9
     - 92.9
   * - 5
     - \-
     - 140.4
     - 102.6
     - 246.6
     - 144.7
     - 102.0
   * - 6
     - \-
     - 151.0
     - 111.1
     - 265.2
     - 157.4
     - 111.1
   * - 7
     - \-
     - 160.4
     - 119.5
     - 280.9
     - 170.4
     - 120.2

The same run gives the bias currents below (band 0, 3 GHz).

.. list-table::
   :header-rows: 1

   * - vctrl (V)
     - 0.20
     - 0.25
     - 0.30
     - 0.35
     - 0.40
     - 0.45
     - 0.50
   * - rbias supply (uA)
     - 14.0
     - 16.9
     - 22.6
     - 30.4
     - 39.4
     - 49.0
     - 58.5
   * - vbcp diode (uA)
     - 5.0
     - 6.3
     - 8.6
     - 11.6
     - 14.7
     - 18.1
     - 21.0

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - delay_min_ps
     - 58.26
     - 79.22
     - 44.30
   * - delay_max_ps
     - 280.95
     - 271.40
     - 277.16
   * - overlap_pct
     - 89.3
     - 85.8
     - 88.0 (bands 0 to 6)
   * - span_min_pct
     - 40.1
     - 29.4
     - 44.4 (bands 0 to 6)
   * - lock_band
     - 1
     - 0
     - 3
   * - vctrl_at_100ps_v
     - 0.3327
     - 0.3288
     - 0.3716
   * - kdl_ns_per_v
     - 0.3648
     - 0.2582
     - 0.3434
   * - ibias_ua
     - 27.81
     - 23.77
     - 44.28
   * - icp_ref_ua
     - 9.94
     - 8.31
     - 15.07
   * - search_band
     - 4
     - 2
     - 6
   * - vctrl_search_v
     - 0.4559
     - 0.4538
     - 0.5086
   * - kdl_search_ns_per_v
     - 0.172
     - 0.105
     - 0.133

Each column comes from one run of ``signoff sim <config> line --corner CORNER`` on transistors with schematic netlists. The tt run took 7 min 22 s of CPU and the ss run 6 min 51 s. The tt and ss runs printed every figure but the last three, which the bench's present measurement code computed afterwards from the ``line_table.csv`` of the same runs. The ff run failed. ngspice aborted two of its 112 transients with "Timestep too small" at 24 ps (band 7 at vctrl = 0.535 V, at both frequencies), so the bench exited with an error. The ff column was computed by the same code from the other 110 points of that run, leaving band 7 out of the overlap, the span and the lock search. A rerun of the failed point with a 1 ps step ceiling had not finished after 10 minutes and was stopped.

The lock point nearest mid-window stays between 0.33 V and 0.37 V with K_DL from 0.26 to 0.37 ns/V at the three corners. The band search, however, picks the slowest band that is early at the window top, and because adjacent bands differ by only about 10%, that band holds 100 ps within 0.05 V of the window top, where K_DL falls to 0.10 to 0.17 ns/V. Searching at mid-window (the slowest band whose delay at vctrl = vdd/2 is below T/2) would pick band 1 at tt, band 0 at ss and band 2 at ff, which lock between 0.32 V and 0.35 V.

Matching
--------

The starving devices meet the 48-fin floor, but the stage misses the budget of 0.13 ps sigma a transition. An exploratory run at tt (band 1, vctrl = 0.333 V, 5 GHz, not a committed bench) shifted the threshold of one device of stage 2 by 10 mV and measured that stage's edges. The PMOS starving device moved its rising edge by 1.72 ps and the NMOS device its falling edge by 1.87 ps, about 0.4 ps sigma at 48 fins. An 8-fin inverter device moved its edge by 0.7 ps, also about 0.4 ps sigma, while a 2-fin keeper moved an edge by 0.06 ps or less. The degeneration in rbias lowers K_DL without lowering the stage's own sensitivity to its starving devices. Doubling every stage device lowers the sigma by about 1.4 and speeds the line up, so it needs the bands and the bias set again. The mismatch bench was not run.

Not covered
-----------

The bench has no receiver, duty-correction loop, interpolator, output buffer or sampler, and it was not run with input duty of 48% and 52%. The ff run does not complete (see above). The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were not run.

Line in the product
-------------------

After the runs above, the line was given a conditioning stage in front of it (one more ``dstage`` with band loads, so that stage 1 sees starved edges like every other stage, see ``doc/failures/detector-slope-offset.rst``), the band loads' bodies were moved from vss to their band bit, and the bench now drives the band bits through 100 ohm. The tables above describe the bare line and were not run again. The figures below come from the CI run of commit 2351ba5 on a fresh clone (``signoff run signoff/lulvane.toml``, transistors, schematic netlists).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - delay_min_ps
     - 60.82
     - 82.27
     - 46.25
   * - delay_max_ps
     - 294.99
     - 284.04
     - 289.08
   * - overlap_pct
     - 89.6
     - 86.0
     - 88.5
   * - lock_band
     - 1
     - 0
     - 3
   * - vctrl_at_100ps_v
     - 0.3425
     - 0.3462
     - 0.3800
   * - kdl_ns_per_v
     - 0.339
     - 0.230
     - 0.306
   * - icp_ref_ua
     - 10.27
     - 9.29
     - 16.88

The ff run now completes, so band 7 is included there.
