Receiver, duty correction and buffers
=====================================

The receiver (``rx``) squares the forwarded differential clock into the full-swing pair ck and ckb that drives the first line stage. A slow duty-correction loop (``dcc``) compares the high times of ph4 and ph0 and moves the receiver's trim input until they are equal, because the loop locks at D = T - t_high and every 1% of duty error moves the quadrature taps by up to 1.5 ps. The detector buffer (``detbuf``) and the output buffer (``obuf``) are two-inverter CMOS buffers.

Receiver
--------

The input stage is a self-biased complementary pair. The NMOS pair (N1, N2) and the PMOS pair (N3, N4) share the outputs xa and xb, and both tails (N5, N6) take their gate from vb, the midpoint of two 10 kohm resistors between the outputs. A rise of the output common mode strengthens the NMOS tail and weakens the PMOS tail, which holds vb near vdd/2 at every corner.

The pair is AC coupled. C1 and C2 (40 fF) pass the clock, and 300 kohm from vb biases both gates at the pair's own operating point, so the stage works alike for any input common mode from 0.30 V to 0.45 V. With the inputs coupled directly, the PMOS half was nearly off at 0.45 V and the trim stopped working there.

Trim offsets the inp gate. A source follower (N15) copies trim onto a 360 kohm resistor to the inp gate, and a matched follower (N16) copies vb onto the inn gate through the same resistance, so the two gates differ by about 0.45 (trim - vb). This moves the input's crossing point, so ck and ckb move together and their skew stays small. The follower keeps the trim node a pure gate, which the integrator of the dcc needs.

Each output is squared by two inverters (4+6 fins, then 16+24 fins, lvt), with ck taken from xb and ckb from xa, so ck rises when inp - inn rises. The two paths are identical and carry the same load. Weak cross-coupled keepers (1 fin, rvt) join the restorer midpoints ya and yb, so ck and ckb cross together. Without them the two outputs, squared separately, drifted apart by up to 3 ps once the dcc had moved trim, and the PFD, which sees ck alone, would see the line's input that far away.

The keepers make a weak latch. Keepers of 2 fins made the operating point fail at ff, and 1 fin converged at every corner in the rx bench. A deck whose operating point fails in the receiver can set ya and yb apart with .nodeset.

Note that the input sources of any testbench must rest at their mean level until the first edge. The coupling capacitors hold the operating point's voltage, and a source that starts at one rail leaves the gates up to 90 mV off, which then settles with a time constant of about 8 ns.

Duty-correction loop
--------------------

ph0 and ph4 each drive a 1-fin inverter, so the taps see a light load. Each inverter output is averaged by 100 kohm and 50 fF, which with the gate capacitance of the next stage settles in about 7 ns. The averaged levels (low0, low4) are vdd times the low time of ph0 and ph4, so their difference is 3.5 mV for each ps of difference in high time.

A resistor-loaded NMOS preamplifier (N5, N6, 128 fins, L = 84 nm) drives a PMOS-input transconductor (N7 to N10, L = 84 nm) that integrates on 800 fF at trim. Trim falls when ph4 is high longer than ph0. The preamplifier raises the loop's DC gain, so the loop settles within 0.1 ps of equal high times even where trim sits 0.1 V away from the transconductor's own balance point. The long devices set the gain, and the resistor tails hold the bandwidth within a factor of about two over the corners.

While hold is asserted, N11 ties trim to the midpoint of a 50 kohm divider. The transconductor can source or sink at most 300 nA, so trim stays within 6 mV of vdd/2. The logic must assert hold while in reset and while the forwarded clock is stopped, because a stopped clock leaves one high time at zero and would otherwise drive trim to a rail.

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
     - ph0 ph4 hold trim vdd vss
     - 11 transistors, 8 resistors, 3 capacitors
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
     - active-high CMOS; ties trim to vdd/2

rx bench
--------

The ``rx`` bench is a command (``python3 benches/rx.py``) that writes two decks, runs ngspice in its run folder and prints its figures. Every block is transistors from the schematic netlists, with 0.15 fF on each inner net.

The first deck runs five receivers for 8 cycles at 5 GHz with a 1 ps step. Each input side swings ±100 mV with 30 ps edges through 50 ohm. Three receivers sit at a common mode of 0.375 V with trim at 0.2 V, vdd/2 and vdd - 0.2 V, and two at vdd/2 with common modes of 0.30 V and 0.45 V. Each of ck and ckb drives a 48+48-fin rvt inverter and 2 fF, which stands in for the first line stage. The same deck drives ``obuf`` (10 fF load) and ``detbuf`` (a 6+6-fin inverter and 1 fF) from a 15 ps clock through 500 ohm. Figures are taken after 3 cycles.

The second deck runs six copies of ``dcc`` for 150 cycles with a 2 ps step, with ph4 and its complement ph0 driven through 500 ohm with 15 ps edges. The averaging filters start from initial conditions and the last 50 cycles are averaged.

.. list-table::
   :header-rows: 1

   * - dcc case
     - ph4 high time
     - trim
   * - long4, long0
     - 104 ps, 96 ps
     - held at vdd/2
   * - below, above
     - 100 ps
     - held at vdd/2 - 0.05 V, vdd/2 + 0.05 V
   * - small
     - 100.25 ps
     - held at vdd/2 - 0.05 V
   * - free
     - 104 ps
     - free, from vdd/2
   * - held
     - 104 ps
     - free, hold asserted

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
   * - edge_ps
     - slowest 20-80% edge of ck and ckb over all five receivers
   * - skew_ps
     - ckb's crossing minus ck's at the opposite edge, the larger of the two edges, trim = vdd/2
   * - rx_delay_ps
     - input zero crossing to ck at vdd/2, mean of both edges
   * - rx_power_mw
     - receiver supply power at trim = vdd/2, loads excluded
   * - dcc_sign_ok
     - 1 when the current into trim is negative in long4 and positive in long0
   * - dcc_long4_na, dcc_long0_na
     - mean current that the dcc drives into trim in those cases
   * - dcc_balance_v
     - trim at which the current is zero with equal high times, from below and above
   * - dcc_offset_ps
     - high-time difference (ph4 minus ph0) that gives zero current at trim = vdd/2
   * - dcc_residual_ps
     - high-time difference left when trim sits 0.1 V from dcc_balance_v
   * - dcc_bandwidth_mhz
     - crossover of the closed duty loop, from the small-signal current per ps, the capacitance seen in the free case and the receiver's duty slope
   * - dcc_hold_error_mv
     - trim minus vdd/2 in the held case
   * - obuf_delay_ps, obuf_edge_ps, obuf_power_uw
     - delay at vdd/2, slowest 20-80% edge and supply power into 10 fF
   * - detbuf_delay_ps
     - delay at vdd/2 into its detector load

The balance point is not where the loop settles. Its gain is so high that the balance point follows the transconductor's diode voltage, and dcc_offset_ps and dcc_residual_ps give the error that the loop leaves. The bench fails when ngspice reports an error or an aborted transient, when an expected edge is missing or the period varies by more than 10%, and when the driven high times of the dcc cases differ from those intended by more than 0.5 ps.

Results
-------

From ``signoff sim`` of the ``rx`` bench at each corner (transistors, schematic netlists with 0.15 fF on every inner net). A run takes about 70 s of CPU a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - duty_pct
     - 49.07
     - 49.40
     - 49.01
   * - duty_span_pct
     - 10.67
     - 9.10
     - 12.86
   * - duty_cm030_pct, duty_cm045_pct
     - 49.07
     - 49.40
     - 49.01
   * - edge_ps
     - 8.32
     - 11.58
     - 6.76
   * - skew_ps
     - -0.17
     - 1.01
     - -0.12
   * - rx_delay_ps
     - 23.6
     - 29.4
     - 19.7
   * - rx_power_mw
     - 0.103
     - 0.083
     - 0.144
   * - dcc_sign_ok
     - 1
     - 1
     - 1
   * - dcc_long4_na
     - -172.7
     - -292.5
     - -228.9
   * - dcc_long0_na
     - 161.6
     - 272.9
     - 216.9
   * - dcc_balance_v
     - 0.161
     - 0.097
     - 0.308
   * - dcc_offset_ps
     - -0.123
     - -0.231
     - -0.030
   * - dcc_residual_ps
     - 0.065
     - 0.098
     - 0.051
   * - dcc_bandwidth_mhz
     - 0.55
     - 1.18
     - 0.77
   * - dcc_hold_error_mv
     - -3.6
     - -5.8
     - -4.6
   * - obuf_delay_ps
     - 22.3
     - 28.7
     - 18.3
   * - obuf_edge_ps
     - 13.4
     - 18.6
     - 10.3
   * - obuf_power_uw
     - 30.4
     - 27.0
     - 34.5
   * - detbuf_delay_ps
     - 10.8
     - 13.2
     - 9.0

The same bench with ph0 and ph4 exchanged at the dcc's ports (a private copy of the netlist) gave dcc_sign_ok = 0 at tt, with +151.8 nA in long4 and -158.2 nA in long0.

Not yet run
-----------

The mismatch of these blocks has not been simulated. By the project's mismatch rule the receiver's input offset is about 2.7 mV sigma, which the dcc removes with the rest of the duty error. The dcc's own offset is a hand estimate of about 0.5 ps sigma of high-time difference from the preamplifier pair, about 0.3 ps from the transconductor and its mirror after the preamplifier's gain, and about 0.5 ps from the 1-fin input inverters, 0.8 ps sigma in all. About half of that difference reaches the quadrature taps, which is above the 0.2 ps given to the receiver and the dcc in the tap error budget, so the mismatch bench will decide whether the inverters or the preamplifier must grow.

An exploratory closed-loop run at tt, outside the bench, drove the receiver with a 52% input duty and closed the loop through the dcc, with a pair of 48+48-fin inverters and 8-fin cross-coupled keepers on ck and ckb standing in for the line's first stage. The difference of the ph4 and ph0 high times fell from 7.4 ps at 20 ns to 1.35 ps at 0.4 µs, 0.33 ps at 0.8 µs and 0.11 ps at 1.17 µs, where trim sat at 0.329 V, ck's duty at 50.39% and the ck to ckb skew at 0.82 ps. The closed loop with the line itself has not been run. The corner crossings (slow and cold, fast and hot at low supply) and the doubled wire loads have not been run on these blocks.
