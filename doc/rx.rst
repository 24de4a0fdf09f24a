Receiver, duty correction and buffers
=====================================

The receiver (``rx``) squares the forwarded differential clock into the full-swing pair ck and ckb that drives the first line stage. A slow duty-correction loop (``dcc``) compares the high times of ph4 and ph0 and moves the receiver's trim input until they are equal, because the loop locks at D = T - t_high and every 1% of duty error moves the quadrature taps by up to 1.5 ps. The detector buffer (``detbuf``) and the output buffer (``obuf``) are two-inverter CMOS buffers.

Receiver
--------

The input stage is a self-biased complementary pair. The NMOS pair (N1, N2) and the PMOS pair (N3, N4) share the outputs xa and xb, and both tails (N5, N6) take their gate from vb, the midpoint of two 10 kohm resistors between the outputs. A rise of the output common mode strengthens the NMOS tail and weakens the PMOS tail, which holds vb near vdd/2 at every corner.

The pair is AC coupled. C1 and C2 (40 fF) pass the clock, and 300 kohm from vb biases both gates at the pair's own operating point, so the stage works alike for any input common mode from 0.30 V to 0.45 V. With the inputs coupled directly, the PMOS half was nearly off at 0.45 V and the trim stopped working there.

Trim offsets the inp gate. A source follower (N15) copies trim onto a 360 kohm resistor to the inp gate, and a matched follower (N16) copies vb onto the inn gate through the same resistance, so the two gates differ by about 0.45 (trim - vb). This moves the input's crossing point, so ck and ckb move together and their skew stays small. The follower keeps the trim node a pure gate, which the integrator of the dcc needs.

Each output is squared by two inverters (4+6 fins, then 16+24 fins, lvt), with ck taken from xb and ckb from xa, so ck rises when inp - inn rises. The two paths are identical and carry the same load. Weak cross-coupled keepers (1 fin, rvt) join the restorer midpoints ya and yb, so ck and ckb cross together. Without them the two outputs, squared separately, drifted apart by up to 3 ps once the dcc had moved trim, and the PFD, which sees ck alone, would see the line's input that far away.

The keepers make a weak latch. Keepers of 2 fins made the operating point fail at ff. With its inputs at rest the latch has no unique DC state, so a deck starts ya and yb apart with .ic, as the rx bench does.

Note that the input sources of any testbench must rest at their mean level until the first edge. The coupling capacitors hold the operating point's voltage, and a source that starts at one rail leaves the gates up to 90 mV off, which then settles with a time constant of about 8 ns.

Duty-correction loop
--------------------

ph0 and ph4 each drive a 1-fin inverter, so the taps see a light load. Each inverter output is averaged by 100 kohm and 50 fF. The averaged levels (low0, low4) are vdd times the low time of ph0 and ph4, so their difference is 3.5 mV for each ps of difference in high time.

A resistor-loaded preamplifier (N12, N13, slvt, 128 fins) drives a transconductor (N17, N18) whose sources are joined by R6 (680 kohm). The transconductor's two drain currents are mirrored to trim, one through a PMOS mirror (N22, N24) and one through a PMOS and an NMOS mirror (N23, N25, N26, N27), so the output can swing from 0.2 V to vdd - 0.2 V. It integrates on the gate capacitance of N28 and N29 (1600 fins each, 84 nm). Trim falls when ph4 is high longer than ph0.

The loop's time constant is C / (G x K), where G is the current per ps of high-time difference, K the receiver's high-time difference per volt of trim and C the integrating capacitance. The bias core (N5 to N8, R3) sets the devices' transconductance near ln(4)/R3, so the preamplifier's gain is a ratio of resistors and the transconductor's conductance follows R6. The integrator is a MOS capacitance and not an ideal capacitor, because its value falls at ss and rises at ff, as R6 rises and falls with the corner's res_scale. An ideal capacitor with cap_scale would move the bandwidth by the square of the scale (1.44 to 0.64). The start-up devices (N9 to N11) pull the bias out of its zero-current state and sit off once it runs.

The mirrors are 168 nm long with about 0.1 V of source degeneration, and the NMOS diode sits near 0.34 V, close to the trim levels the loop settles at. R9 is 3% below R7. Without these, the mirrors' drain voltage differences left 0.4 ps of high-time difference at the settled point.

The integrator runs only while ``rel`` or ``search`` is high, which the core takes from the logic's detector release and its force to mid-window. In START, RELEASE and the fallback read at the window top the line sits at its preset or at minimum delay, far from half a period, and the taps' high times differ by several picoseconds for reasons of the line and not of the input (6.4 ps at the +40 ps lock-bench preset at tt). A dcc left running there walks trim away from the input's balance, and the loop must then wait several dcc time constants after lock. During the search the line sits at mid-window, close to the lock point of the band it ends on, so the dcc runs there. N32 and N36, in series with the tail switch N21, turn the transconductor off while both inputs are low, and N35 shorts low0 to low4 as N31 does, so trim keeps its level on the integrating capacitance and the filters give no kick when the integrator restarts. The rx bench's stopped case drives the same long ph4 as the free case with both inputs low and prints trim's rate as a share of the free rate (``dcc_stopped_rate_pct``).

While hold is asserted, N30 ties trim to the midpoint of R13 and R14, and N21 turns the transconductor's tail off, so nothing fights the switch and trim sits at vdd/2. N31 shorts low0 to low4 at the same time. A stopped clock leaves the two filters near opposite rails, and they take about 30 ns to settle once it returns, so without N31 a hold released sooner would kick trim by up to about 60 mV (1 uA into 0.48 pF). When hold falls, trim leaves vdd/2 with no step, and reaches the free rate as the filters separate. The logic asserts hold in reset and while the forwarded clock is stopped, because a stopped clock leaves one high time at zero and would drive trim to a rail.

Buffers
-------

``detbuf`` is two lvt inverters of 2+3 and 4+6 fins. The copies on ref and ph0 each drive one PFD input, one retimer clock and two window-flop inputs (about 12 fins of gate), and a dummy copy loads every other tap alike. ``obuf`` is two lvt inverters of 2+3 and 10+14 fins into 10 fF. Both present 2+3 fins of gate to their tap, 0.30 fF at tt (charge drawn from an ideal ramp over a full edge, Miller effect included).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Devices
   * - rx
     - inp inn trim ck ckb vdd vss
     - 20 transistors, 8 resistors, 2 capacitors
   * - dcc
     - ph0 ph4 hold rel search trim vdd vss
     - 38 transistors, 14 resistors, 2 capacitors
   * - detbuf
     - a y vdd vss
     - 4 transistors
   * - obuf
     - a y vdd vss
     - 4 transistors

.. list-table::
   :header-rows: 1

   * - Port
     - Cell
     - Description
   * - inp, inn
     - rx
     - differential clock, 200 mV peak differential, common mode 0.30 to 0.45 V
   * - trim
     - rx, dcc
     - analog, 0.2 V to vdd - 0.2 V; higher trim gives a longer ck high time
   * - ck, ckb
     - rx
     - full-swing clock and its complement, to the first line stage
   * - ph0, ph4
     - dcc
     - line taps, 1-fin gates
   * - hold
     - dcc
     - active-high CMOS, ties trim to vdd/2, turns the transconductor off and shorts the two filters

rx bench
--------

The ``rx`` bench is a command (``python3 benches/rx.py``) that writes two decks, runs ngspice in its run folder and prints its figures, and ``cpu_min``, the CPU minutes of its two ngspice runs. Every block is transistors from the schematic netlists, with 0.15 fF on each inner net.

The bench stays a script because the dcc deck's loop cases are placed at the balance and gain that the receiver deck finds at the corner being run. A single deck holding both parts cost more than the two decks, because the dcc needs about 16 ns of settling and every device of the receivers' part is evaluated at every step of that run (failure note "rx bench as a single deck").

The first deck runs seven receivers for 8 cycles at 5 GHz with a 1 ps step. Each input side swings ±100 mV with 30 ps edges through 50 ohm. Five receivers sit at a common mode of 0.375 V with trim at 0.2 V, vdd/2 - 0.05 V, vdd/2, vdd/2 + 0.05 V and vdd - 0.2 V, and two at vdd/2 with common modes of 0.30 V and 0.45 V. Each receiver carries the product's next stages as in the core: pre (a ``dstage`` biased by ``rbias`` with vctrl held at vdd/2) with a band load in band 0 and a detector buffer on each of ref and refb, ``div8`` on ck and a dummy detector buffer on ckb, with 1 fF of route on ck, ckb, ref and refb. The divider's nodes start from a state given by .ic, because the operating point has no solution otherwise. The same deck drives ``obuf`` (10 fF load) and ``detbuf`` (a 6+6-fin inverter and 1 fF) from a 15 ps clock through 500 ohm. Figures are taken after 3 cycles.

ref's duty against trim gives the trim at which ref is high half the time (ref_balance_v) and the local slope there. Twice the period times that slope is K, the difference of ph4's and ph0's high times per volt of trim, on the assumption that the line passes ref's duty on unchanged.

The second deck runs six copies of ``dcc`` for 120 cycles with a 2 ps step, with ph4 and its complement ph0 driven through 500 ohm with 15 ps edges and each trim loaded by a receiver. The averaging filters start from initial conditions and the last 40 cycles are averaged. Every trim level is found from the first deck at the corner being run.

.. list-table::
   :header-rows: 1

   * - dcc case
     - ph4 high time minus ph0 high time
     - trim
   * - long4, long0
     - +4 ps, -4 ps
     - held at ref_balance_v
   * - loop_lo, loop_hi
     - K times the trim offset (about -3 and +3 ps)
     - held at ref_balance_v -0.02 V and +0.02 V
   * - free
     - +4 ps
     - free, from ref_balance_v
   * - release
     - +4 ps
     - hold asserted for 50 cycles from vdd/2, then released

The two loop cases see the high-time difference that the receiver would give at their trim, so the slope of the dcc's current between them is the loop's conductance, and its zero is the trim where the loop settles. The time constant is the capacitance over that conductance. The dcc cannot be waited for in a short run, so its settled state is solved in this way.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - duty_pct
     - ck's high time over its period at vdd/2, trim = vdd/2
   * - duty_span_pct
     - duty at trim = vdd - 0.2 V minus duty at 0.2 V
   * - duty_cm030_pct, duty_cm045_pct
     - duty at trim = vdd/2 with an input common mode of 0.30 V and 0.45 V
   * - duty_ref_pct
     - ref's duty at trim = vdd/2
   * - ref_balance_v, duty_gain_pct_per_v
     - trim at which ref's duty is 50%, and the slope of ref's duty there
   * - edge_ps
     - slowest 20-80% edge of ck and ckb over all seven receivers
   * - skew_ps
     - ckb's crossing minus ck's at the opposite edge, the larger of the two edges, trim = vdd/2
   * - rx_delay_ps
     - input zero crossing to ck at vdd/2, mean of both edges
   * - rx_power_mw
     - receiver supply power at trim = vdd/2, loads excluded
   * - dcc_sign_ok
     - 1 when the current into trim is negative in long4 and positive in long0
   * - dcc_long4_na, dcc_long0_na, dcc_gain_na_per_ps
     - mean current that the dcc drives into trim in those cases, and their difference per ps
   * - dcc_cap_ff
     - long4's current over the free case's trim slope
   * - dcc_tau_ns, dcc_bw_mhz
     - capacitance over the loop's conductance, and 1/(2 pi tau)
   * - dcc_balance_v
     - trim where the loop cases' current crosses zero
   * - dcc_residual_ps, dcc_duty_error_pct
     - ph4's high time minus ph0's there (K times dcc_balance_v - ref_balance_v), and the same as a duty error
   * - dcc_hold_error_mv
     - trim minus vdd/2 while held, cycles 20 to 49 of the release case
   * - dcc_release_step_mv
     - trim's change in the first nanosecond after release beyond the free case's slope
   * - dcc_release_slope_pct
     - trim's slope from 5 ns after release as a share of the free case's
   * - dcc_stopped_rate_pct
     - trim's slope with rel and search low, against the free case's long ph4, as a share of the free case's
   * - obuf_delay_ps, obuf_edge_ps, obuf_power_uw
     - delay at vdd/2, slowest 20-80% edge and supply power into 10 fF
   * - detbuf_delay_ps
     - delay at vdd/2 into its detector load

The bench fails when ngspice reports an error or an aborted transient, when an expected edge is missing or the period varies by more than 10%, when ref's duty never reaches 50% over the trim range, when the driven high times of the dcc cases differ from those intended by more than 0.5 ps, and when the loop's conductance or the free case's capacitance comes out with the wrong sign.

``benches/rx.py`` also serves other benches. ``measure(folder, header, netlist, vdd, band=0)`` runs both decks in folder and returns every figure, and ``settled_trim(folder, header, netlist, vdd, band=0)`` returns dcc_balance_v alone. The netlist must hold rx, dcc, detbuf, obuf, dstage, bandload, rbias and div8.

Results
-------

From ``signoff sim`` of the ``rx`` bench at each corner with the dcc's stop inputs in place (run folders build/s2/rx3_tt, build/s3/rx_ss and build/s3/rx_ff; transistors, schematic netlists with 0.15 fF on every inner net). A run takes 3.2 to 4.4 CPU minutes a corner (user time of ``signoff sim``, ngspice included, the higher figures on a loaded machine), of which the dcc deck takes about three quarters. The bench now also prints ``cpu_min``. Runs at each corner on the current netlists (build/rxc_tt, build/rxc_ss and build/rxc_ff, transistors) gave every figure of the table below again and 5.1, 5.1 and 5.2 CPU minutes with the machine at a load of 8 to 9.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - duty_pct
     - 48.90
     - 49.25
     - 48.83
   * - duty_span_pct
     - 10.58
     - 8.97
     - 12.79
   * - duty_cm030_pct, duty_cm045_pct
     - 48.90, 48.90
     - 49.25, 49.25
     - 48.83, 48.83
   * - duty_ref_pct
     - 48.67
     - 48.03
     - 48.83
   * - ref_balance_v
     - 0.382
     - 0.385
     - 0.392
   * - duty_gain_pct_per_v
     - 42.0
     - 41.1
     - 46.8
   * - edge_ps
     - 4.51
     - 6.34
     - 3.63
   * - skew_ps
     - 0.27
     - 0.78
     - 0.37
   * - rx_delay_ps
     - 21.0
     - 26.0
     - 17.5
   * - rx_power_mw
     - 0.080
     - 0.064
     - 0.114
   * - dcc_sign_ok
     - 1
     - 1
     - 1
   * - dcc_long4_na
     - -220.5
     - -219.2
     - -252.2
   * - dcc_long0_na
     - 232.8
     - 232.8
     - 266.0
   * - dcc_gain_na_per_ps
     - 56.7
     - 56.5
     - 64.8
   * - dcc_cap_ff
     - 476
     - 377
     - 640
   * - dcc_tau_ns
     - 47.9
     - 37.1
     - 52.0
   * - dcc_bw_mhz
     - 3.32
     - 4.29
     - 3.06
   * - dcc_balance_v
     - 0.382
     - 0.385
     - 0.393
   * - dcc_residual_ps
     - 0.105
     - 0.107
     - 0.104
   * - dcc_duty_error_pct
     - 0.026
     - 0.027
     - 0.026
   * - dcc_hold_error_mv
     - -0.04
     - -0.25
     - -0.01
   * - dcc_release_step_mv
     - 0.45
     - 0.85
     - 0.36
   * - dcc_release_slope_pct
     - 70.6
     - 65.0
     - 81.8
   * - dcc_stopped_rate_pct
     - 1.57
     - 1.89
     - 0.96
   * - obuf_delay_ps
     - 22.3
     - 31.0
     - 17.1
   * - obuf_edge_ps
     - 13.4
     - 21.8
     - 8.6
   * - obuf_power_uw
     - 30.4
     - 31.5
     - 29.0
   * - detbuf_delay_ps
     - 10.8
     - 13.2
     - 9.0

The loop's bandwidth stays between 3.0 and 4.3 MHz over the three corners, with 0.11 ps or less of high-time difference left where it settles. At release the filters start equal, so trim hardly moves in the first nanosecond and dcc_release_step_mv comes close to the free case's slope over that nanosecond. Trim then reaches 64 to 81% of the free rate over the last 9 ns of the run, as the filters separate. After hold is released at vdd/2, the loop starts about 5 ps from its settled point with a 50% input (K times dcc_balance_v - vdd/2), and 13 ps with a 52% input. These stay inside the transconductor's linear range (about 1 uA over dcc_gain_na_per_ps, 16 to 19 ps), so by calculation from these figures the loop reaches 0.3 ps within 4 tau of release, 210 ns at ff.

An exploratory closed-loop run at tt, outside the bench, did not reach that. It ran the receiver with a 52% input, pre with its band-0 loads and detector buffers, the divider, and the dcc fed by ref and refb in place of ph4 and ph0, for 350 ns with a 2 ps step (transistors, about 16 CPU minutes). The run was made before N31 was added. Hold was released at 2 ns, before the averaging filters had left the levels of the operating point, where the input rests, so trim first rose by 17 mV. The difference of ref's and refb's high times at vdd/2 then fell from 5.3 ps at 40 ns to 0.69 ps at 340 ns, with a time constant near 80 ns and an extrapolated floor near 0.55 ps, while trim settled at 0.334 V. Two differences from the bench may explain it and have not been separated: trim settles 50 mV below ref_balance_v, where the receiver's duty gain is smaller, and ref's slow edges are judged at the threshold of the dcc's input inverters and not at vdd/2. The same run at ff stopped at 0.87 ns with a time step too small at vbp.

Corner crossings
----------------

The bench was also run at four crossings of the specification's ranges (``signoff sim`` with corners added to a private copy of the configuration, transistors), before N31 was added. N31 is off in every case but release.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors, supply, temperature, passives
     - dcc_bw_mhz
     - dcc_residual_ps
     - edge_ps
   * - ss_rc_low
     - ss, 0.665 V, 100 C, 0.8
     - 6.96
     - 0.193
     - 6.43
   * - ff_rc_high
     - ff, 0.735 V, 0 C, 1.2
     - 1.73
     - 0.050
     - 3.83
   * - ss_cold
     - ss, 0.665 V, 0 C, 1.2
     - 2.49
     - 0.132
     - 5.41
   * - ff_hot_low
     - ff, 0.665 V, 100 C, 0.8
     - 3.60
     - 0.198
     - 4.69

The bandwidth leaves its window when the passives move against the transistors, because the transconductance follows R6 while the integrator's MOS capacitance follows the transistors. At ss with passives at 0.8 the loop runs at 7.0 MHz, still more than five times below the main loop's 40 MHz floor, and at ff with passives at 1.2 at 1.7 MHz, where settling from release takes about 4 tau (370 ns) by the same calculation as above. These two cases are listed and not mended. Holding the window there too would need a transconductance set by a capacitor and the clock (a switched-capacitor stage), so that it scales with an integrator of ideal capacitance.

Not yet run
-----------

The mismatch of these blocks has not been simulated. By the project's mismatch rule the receiver's input offset is about 2.7 mV sigma, which the dcc removes with the rest of the duty error. The dcc's own offset is estimated from the same rule. The preamplifier pair gives about 0.55 ps sigma of high-time difference (1.9 mV over 3.5 mV per ps). Each of the three output mirrors gives about 0.35 ps, because 16 fins leave 4% sigma of its 0.5 uA branch current after the source degeneration, against 55 nA per ps at tt. The transconductor pair adds little after the preamplifier's gain, so the dcc's offset is about 0.85 ps sigma in all. About half of that difference reaches the quadrature taps, which is above the 0.2 ps given to the receiver and the dcc in the tap error budget, so the mismatch bench must decide how far the preamplifier and the mirrors grow.

The closed loop through the line has not been run with this dcc. The release after a clock gap, with N31, has not been run. Doubled wire loads have not been run on these blocks.
