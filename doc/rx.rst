Receiver, duty correction and buffers
=====================================

The receiver (``rx``) squares the forwarded differential clock into the full-swing pair ck and ckb that drives the first line stage. A slow duty-correction loop (``dcc``) compares the high times of ph4 and ph0, each taken through a detector buffer so that the dcc loads them like every other tap, and moves the receiver's trim input until they are equal, because the loop locks at D = T - t_high and every 1% of duty error moves the quadrature taps by up to 1.5 ps. The detector buffer (``detbuf``) and the output buffer (``obuf``) are two-inverter CMOS buffers.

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

A resistor-loaded preamplifier (N12, N13, slvt, 128 fins) drives a transconductor (N17, N18) whose sources are joined by R6 (330 kohm). The transconductor's two drain currents are mirrored to trim, one through a PMOS mirror (N22, N24) and one through a PMOS and an NMOS mirror (N23, N25, N26, N27), so the output can swing from 0.2 V to vdd - 0.2 V. It integrates on the gate capacitance of N28 and N29 (1600 fins each, 84 nm). Trim falls when ph4 is high longer than ph0.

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

The ``rx`` bench is a plain deck (``benches/rx.sp``) with a post script (``benches/rx_post.py``). Every block is transistors from the schematic netlists, with 0.15 fF on each inner net, and the receivers are the product's ``clkin`` cell.

The deck holds four circuits in ``.if`` blocks selected by the parameter ``part``: the receivers and buffers, the filter probes, the dcc cases and the release case. The control block runs them in that order and rebuilds the circuit with ``alterparam`` and ``reset`` before each later part, so that no dcc run evaluates a receiver device (failure note "rx bench as a single deck"). It places the dcc cases at the balance and gain that the receiver part finds at the corner being run, and starts their filters where the probes find them to settle. Every part uses KLU, which cut the operating point of seven clock input cells and seven dccs from 15.6 s to 4.3 s at tt. Every clock is a ``pulse`` source in series with a ramp that holds it at its mean until its first edge (failure note "Repeating pwl sources dropped a point").

The deck prints its placement on lines that begin with ``rxplace`` (balance and duty gain), ``rxstate`` (each probe's filter offsets and ripple) and ``rxcases`` (balance, K and the filters' starting levels), and writes the waveforms of each part to ``rx.txt``, ``probe.txt``, ``dcc.txt`` and ``release.txt``. The post script takes the balance, the gain and the filter states again from those waveforms and fails when the deck's differ by more than 0.1 mV, 0.05 %/V or 0.05 mV (failure note "rx deck placed the dcc away from its own waveforms"). The deck prints ``cpu_min`` from its ngspice process.

The receiver part runs seven ``clkin`` cells, each with the divider on ck, for 8 cycles at 5 GHz with a 2 ps step ceiling. Each input side swings ±100 mV with 30 ps edges through 50 ohm and rests at its mean until the first edge. Five cells sit at a common mode of 0.375 V with trim at 0.2 V, vdd/2 - 0.05 V, vdd/2, vdd/2 + 0.05 V and vdd - 0.2 V, and two at vdd/2 with common modes of 0.30 V and 0.45 V. The cell's own rbias copy is driven from vctrl held at vdd/2, and the band bits from 0 V through 100 ohm. The divider's nodes and the receiver's latch start from a state given by .ic, and every node carries a 1 Gohm shunt, because the samplers on ref and refb float while their clocks rest. ngspice applies options to every part, so the control block sets the shunts to 1e30 ohm after each later ``reset``. The same part drives ``obuf`` (10 fF load) and ``detbuf`` (a 6+6-fin inverter and 1 fF) from a 15 ps clock through 500 ohm. Figures are taken after 3 cycles.

ref's duty against trim gives the trim at which ref is high half the time (ref_balance_v) and the local slope there. Twice the period times that slope is K, the difference of ph4's and ph0's high times per volt of trim, because the line passes ref's high time on to ph4 and ph0 is its complement.

The receiver shares the cell's supply with its loads, so its power is taken from the channel currents of its own devices on vdd. This reads 4% above the supply power of a lone receiver with the same loads on ck and ckb at every corner (0.0830 against 0.0795 mW at tt, runs build/h_rxpf/fin3_rx_tt and build/h_rxpf/old_rx_tt). The deck saves the currents of the nine devices on vdd, and the post script fails when the receiver's netlist has others.

The probe part runs four copies of ``dcc`` for 20 cycles with a 2 ps ceiling: two on a long ph4 and two on a long ph0, each pair with its filters started 10 mV apart. Each inverter's mean output sags towards its filter's level, so the two copies give the level at which filter and inverter agree, and the offset of the filter's ripple at a rising edge of ph4, where the dcc runs begin (failure note "dcc cases started their filters off their settled levels").

The dcc part runs six copies of ``dcc`` for 150 cycles with a 2 ps ceiling, and the release part runs the seventh for 80 cycles. ph4 and its complement ph0 are driven through 500 ohm with 15 ps edges, ph4 high for T/2 plus half the case's difference. Each free trim is loaded by a receiver, and each held trim by its source alone. The filters start at the levels found by the probes, interpolated in the case's difference. The held currents and the slopes of the free and stopped trims are taken over cycles 110 to 149, because the loop cases' currents still move with a time constant of about 7 ns after the start (failure note "dcc cases started their filters off their settled levels").

.. list-table::
   :header-rows: 1

   * - dcc case
     - ph4 high time minus ph0 high time
     - trim
   * - long4, long0
     - +8 ps, -8 ps
     - held at ref_balance_v
   * - loop_lo, loop_hi
     - K times the trim offset (about -0.9 and +0.9 ps at tt)
     - held at ref_balance_v -5 mV and +5 mV
   * - free
     - +8 ps
     - free, from ref_balance_v
   * - stopped
     - +8 ps, rel and search low
     - free, from ref_balance_v
   * - release
     - +8 ps
     - hold asserted for 10 cycles from vdd/2, then released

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
     - receiver supply power at trim = vdd/2, loads excluded, from the channel currents of its devices on vdd
   * - dcc_sign_ok
     - 1 when the current into trim is negative in long4 and positive in long0
   * - dcc_long4_na, dcc_long0_na, dcc_gain_na_per_ps
     - mean current that the dcc drives into trim in those cases, and their difference per ps of ph4 minus ph0 high time
   * - dcc_cap_ff
     - long4's current over the free case's trim slope
   * - dcc_tau_ns, dcc_bw_mhz
     - capacitance over the loop's conductance, and 1/(2 pi tau)
   * - dcc_balance_v
     - trim where the loop cases' current crosses zero
   * - dcc_residual_ps, dcc_duty_error_pct
     - ph4's high time minus ph0's there (K times dcc_balance_v - ref_balance_v), and the same as a duty error
   * - dcc_hold_error_mv
     - trim minus vdd/2 while held, cycles 3 to 9 of the release case
   * - dcc_release_step_mv
     - trim's change in the first nanosecond after release beyond the free case's slope
   * - dcc_release_slope_pct
     - trim's slope from 5 ns after release to the end of the release run (13.8 ns after release) as a share of the free case's
   * - dcc_stopped_rate_pct
     - trim's slope with rel and search low, against the free case's long ph4, as a share of the free case's
   * - obuf_delay_ps, obuf_edge_ps, obuf_power_uw
     - delay at vdd/2, slowest 20-80% edge and supply power into 10 fF
   * - detbuf_delay_ps
     - delay at vdd/2 into its detector load

The bench fails when ngspice reports an error or an aborted transient, when an expected edge is missing or the period varies by more than 10%, when ref's duty never reaches 50% over the trim range, when a dcc case's ph4 high time minus ph0's differs from the one intended by more than 0.05 ps, when the loop's conductance or the free case's capacitance comes out with the wrong sign, when the receiver's netlist holds a part other than a transistor on vdd or a device on vdd that the deck does not save, when the probes' filters sit at one level or an inverter's mean output follows its filter by half or more, and when the deck's placement differs from its waveforms.

Results
-------

The table gives every figure of the deck from ``signoff sim`` of the ``rx`` bench at each corner (tt at 0.7 V and 25 C, ss at 0.665 V and 100 C, ff at 0.735 V and 0 C), in run folders build/d4_tt, build/d4_ss and build/d4_ff (transistors, schematic netlists with 0.15 fF on every inner net). The figure in parentheses comes from the command bench that the deck replaced, in the CI run of commit 44e6e0b, whose netlists are the same.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - ``duty_pct``
     - 48.910 (48.910)
     - 49.277 (49.277)
     - 48.872 (48.872)
   * - ``duty_span_pct``
     - 10.548 (10.548)
     - 8.959 (8.959)
     - 12.806 (12.806)
   * - ``duty_cm030_pct``
     - 48.910 (48.910)
     - 49.277 (49.277)
     - 48.872 (48.872)
   * - ``duty_cm045_pct``
     - 48.910 (48.910)
     - 49.277 (49.277)
     - 48.872 (48.872)
   * - ``edge_ps``
     - 4.815 (4.815)
     - 6.419 (6.419)
     - 3.898 (3.898)
   * - ``skew_ps``
     - 0.223 (0.223)
     - 0.840 (0.840)
     - 0.313 (0.313)
   * - ``rx_delay_ps``
     - 21.048 (21.048)
     - 26.059 (26.059)
     - 17.545 (17.545)
   * - ``rx_power_mw``
     - 0.0830 (0.0830)
     - 0.0662 (0.0662)
     - 0.1190 (0.1190)
   * - ``duty_ref_pct``
     - 47.802 (47.802)
     - 46.925 (46.925)
     - 48.204 (48.204)
   * - ``ref_balance_v``
     - 0.3980 (0.3980)
     - 0.4066 (0.4066)
     - 0.4036 (0.4036)
   * - ``duty_gain_pct_per_v``
     - 45.796 (45.796)
     - 42.991 (42.991)
     - 49.761 (49.761)
   * - ``dcc_sign_ok``
     - 1 (1)
     - 1 (1)
     - 1 (1)
   * - ``dcc_long4_na``
     - -337.186 (-337.186)
     - -337.983 (-337.983)
     - -385.196 (-385.196)
   * - ``dcc_long0_na``
     - 352.484 (352.484)
     - 349.829 (349.828)
     - 403.377 (403.376)
   * - ``dcc_gain_na_per_ps``
     - 43.104 (43.104)
     - 42.988 (42.988)
     - 49.286 (49.286)
   * - ``dcc_cap_ff``
     - 474.9 (474.9)
     - 376.3 (376.3)
     - 640.0 (640.0)
   * - ``dcc_tau_ns``
     - 50.06 (50.06)
     - 33.68 (33.68)
     - 67.65 (67.59)
   * - ``dcc_bw_mhz``
     - 3.179 (3.179)
     - 4.725 (4.726)
     - 2.353 (2.355)
   * - ``dcc_balance_v``
     - 0.3992 (0.3992)
     - 0.4073 (0.4073)
     - 0.4050 (0.4050)
   * - ``dcc_residual_ps``
     - 0.213 (0.213)
     - 0.119 (0.119)
     - 0.277 (0.277)
   * - ``dcc_duty_error_pct``
     - 0.0531 (0.0531)
     - 0.0297 (0.0297)
     - 0.0694 (0.0693)
   * - ``dcc_hold_error_mv``
     - 0.004 (0.004)
     - 0.001 (0.001)
     - 0.003 (0.003)
   * - ``dcc_release_step_mv``
     - 0.904 (0.904)
     - 1.187 (1.187)
     - 0.754 (0.754)
   * - ``dcc_release_slope_pct``
     - 73.4 (73.4)
     - 68.9 (68.9)
     - 84.8 (84.8)
   * - ``dcc_stopped_rate_pct``
     - 0.06 (0.06)
     - 1.51 (1.51)
     - 0.10 (0.10)
   * - ``obuf_delay_ps``
     - 22.327 (22.327)
     - 31.015 (31.015)
     - 17.079 (17.079)
   * - ``obuf_edge_ps``
     - 13.497 (13.497)
     - 21.817 (21.817)
     - 8.651 (8.651)
   * - ``obuf_power_uw``
     - 30.418 (30.418)
     - 31.464 (31.464)
     - 29.089 (29.089)
   * - ``detbuf_delay_ps``
     - 12.545 (12.545)
     - 15.473 (15.473)
     - 10.595 (10.595)

Every figure agrees at its printed precision except four dcc figures in their last digits: ``dcc_long0_na`` by 1 pA at ss and ff, ``dcc_bw_mhz`` by 0.001 MHz at ss and 0.002 MHz at ff, ``dcc_tau_ns`` by 0.06 ns and ``dcc_duty_error_pct`` by 0.0001% at ff. The command bench wrote the held trims to 10 uV and the stimulus's edge times to 1 fs, and the deck takes both unrounded. A run of the command bench at tt on this machine (build/old_rx_tt) printed the same figures as the CI run.

The residual at ff and the bandwidth at ss stay close to their limits. On an earlier revision of the clock input cell a 1 ps ceiling at ff gave 2.367 MHz and 0.206 ps against 2.344 MHz and 0.281 ps at 2 ps (command bench, runs build/d2p_ff and build/d2s_ff of the development worktree), so the residual at ff is known to about 0.08 ps.

An exploratory closed-loop run at tt, outside the bench, ran the receiver with a 52% input, pre with its band-0 loads and detector buffers, the divider, and the dcc fed by ref and refb in place of ph4 and ph0, for 350 ns with a 2 ps step (transistors, about 16 CPU minutes). The run was made before N31 was added and before the clock input cell carried ref's tap loads. Hold was released at 2 ns, before the averaging filters had left the levels of the operating point, where the input rests, so trim first rose by 17 mV. The difference of ref's and refb's high times at vdd/2 then fell from 5.3 ps at 40 ns to 0.69 ps at 340 ns, with a time constant near 80 ns and an extrapolated floor near 0.55 ps, while trim settled at 0.334 V. The floor is above the bench's residual at tt, though within its uncertainty. Two differences from the bench may explain it and have not been separated: trim settles 50 mV below ref_balance_v, where the receiver's duty gain is smaller, and ref's slow edges are judged at the threshold of the dcc's input inverters and not at vdd/2. The same run at ff stopped at 0.87 ns with a time step too small at vbp.

CPU time
--------

The ``rx``, ``div8`` and ``cosim`` benches share 4 CPU minutes a corner. The table gives the ``cpu_min`` that each printed in the CI run of commit 44e6e0b (``signoff run -j 8``, command bench and previous decks) and in the runs of the final decks named above and in build/e1_div8_tt, e1_div8_ss, e1_div8_ff, e1_cosim_tt, e1_cosim_ss and e1_cosim_ff. The final decks ran one at a time while the machine carried a load of 8 to 9 from other runs, which inflates CPU time. Runs of the previous forms at tt in the same conditions printed 3.91 (command, build/old_rx_tt), 0.601 (build/old_div8_tt) and 1.353 (build/old_cosim_tt), against 3.749, 0.610 and 0.168 for the final decks.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - rx
     - 3.749 (2.84)
     - 3.823 (2.85)
     - 3.969 (3.53)
   * - div8
     - 0.610 (0.475)
     - 0.410 (0.445)
     - 0.525 (0.564)
   * - cosim
     - 0.168 (1.646)
     - 0.151 (1.847)
     - 0.154 (1.543)
   * - together
     - 4.53 (4.96)
     - 4.38 (5.14)
     - 4.65 (5.64)

The rx deck runs the same circuits, stimulus and time steps as the four decks of the command bench, and costs about as much. On an earlier revision those decks took about 0.9 CPU minutes for the receivers, 0.1 for the probes, 1.6 for the dcc cases and 0.15 for the release case at tt. Fewer dcc cycles or a coarser step ceiling would move the dcc's figures (failure notes "dcc cases started their filters off their settled levels" and "Duty loop bandwidth below its row once the bench fed the right difference"), so neither was cut.

The div8 run ends at 8.8 ns in place of 10 ns. The last edge that a figure reads is the fifth rise of the slowest divider, at 8.06 ns at ss, and the time steps before it are the same, so every figure is unchanged in every printed digit at every corner. The run takes 12% fewer time points (9352 against 10628 at tt), which is within the spread of CPU time on a loaded machine.

In the cosim deck a kit buffer on each of the 39 logic outputs took about seven eighths of its time. Only the three timed outputs (force_top, force_mid and dcc_hold) now pass through kit buffers into 1 fF, and the output word is read at the bridge outputs. The three delays, the word and ``cosim_ok`` are unchanged at every corner.

In these runs the three benches together printed 4.38 to 4.65 CPU minutes a corner, above their share. The same decks have not been run in CI conditions. There the command bench printed 2.84 to 3.53 minutes and the previous cosim deck 1.5 to 1.8, so the three would come to about 3.4 minutes at tt and ss and about 4.2 at ff if rx printed what the command did, which is not shown.

Corner crossings
----------------

The bench was also run at four crossings of the specification's ranges (``signoff sim`` with corners added to a private copy of the configuration, transistors), before N31 was added and before the dcc stimulus was corrected. N31 is off in every case but release. Those runs fed the loop cases twice the receiver's difference, so their bandwidths are twice the loop's (failure note "rx bench drove the dcc with twice the intended difference"), and their residuals half of it. Halved, the bandwidths are 3.5, 0.87, 1.25 and 1.8 MHz. The crossings were not run again.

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

The bandwidth moves by a factor of four between these crossings, because the transconductance follows R6 while the integrator's MOS capacitance follows the transistors. With the correction and the former R6 of 680 kohm, the loop runs at about 3.5 MHz at ss with passives at 0.8 and about 0.87 MHz at ff with passives at 1.2, where settling from release takes about 4 tau (740 ns). These cases are listed and not mended. Holding the window there too would need a transconductance set by a capacitor and the clock (a switched-capacitor stage), so that it scales with an integrator of ideal capacitance.

Not yet run
-----------

The mismatch of these blocks has not been simulated. By the project's mismatch rule the receiver's input offset is about 2.7 mV sigma, which the dcc removes with the rest of the duty error. The dcc's own offset is estimated from the same rule. The preamplifier pair gives about 0.55 ps sigma of high-time difference (1.9 mV over 3.5 mV per ps). Each of the three output mirrors gives about 0.7 ps, because 16 fins leave 4% sigma of its 0.5 uA branch current after the source degeneration, against 28 nA per ps at tt. The transconductor pair adds little after the preamplifier's gain, so the dcc's offset is about 1.4 ps sigma in all. About half of that difference reaches the quadrature taps, which is above the 0.2 ps given to the receiver and the dcc in the tap error budget, so the mismatch bench must decide how far the preamplifier and the mirrors grow.

The closed loop through the line has not been run with this dcc. The release after a clock gap, with N31, has not been run. Doubled wire loads have not been run on these blocks.
