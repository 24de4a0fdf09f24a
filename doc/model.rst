Phase-domain model
==================

The model is a per-cycle loop in Python (``model/``). It steps the line, the detector and pump, the filter, the forces, the bias, the duty-correction loop and the flops once every reference cycle, with every parameter fitted at the corner from transistor simulations of the blocks. The control logic is not modelled. The RTL's ``lulvane_ctrl`` runs in Icarus through cocotb and closes the loop around the model, so the cold starts exercise the same sequencer that is signed off.

Loop equations
--------------

ph0 rises D after ref falls. With ref high for T/2 + d, the error of ph0 against the next ref rise at the taps in reference cycle n is

.. math::

   e[n] = D_b(u[n]) - T/2 + d[n] + c

where D_b(u) is the line delay of the active band b at bias level u, d is the duty error of ref that the dcc leaves, and c is the detector offset, the error at the taps minus D - T/2 with the trim at its centre and a 50% input. A positive error is a late ph0. While the detector is released, the net charge that the pump delivers in the cycle moves vctrl:

.. math::

   v[n+1] = v[n] + Q(e_p[n], v[n]) / C_f

Q is the net charge per cycle against the paired error e_p and the level of vctrl, and C_f is the whole capacitance on vctrl. The line follows vctrl through the bias's own pole, a first-order lag with time constant tau_b:

.. math::

   u[n+1] = u[n] + (v[n+1] - u[n]) (1 - e^{-T/\tau_b})

Near lock Q = I_cp e and D falls by K_DL a volt, so the error shrinks as e[n+1] = (1 - a) e[n] with

.. math::

   a = K_{DL} I_{cp} / C_f

The bandwidth is taken from the loop without the bias pole, a z^-1 / (1 - (1 - a) z^-1). Its -3 dB frequency is

.. math::

   f_{-3dB} = \frac{f_{ref}}{2\pi} \arccos \frac{1 + (1-a)^2 - 2a^2}{2(1-a)}

which is close to a f_ref / 2 pi only for small a. A loop whose magnitude stays above -3 dB up to f_ref / 2 is given f_ref / 2, and a loop with a of 2 or more is unstable and has no bandwidth. The bias pole lies between 318 and 441 MHz (table below), within ten times the loop bandwidth, so it is in the per-cycle model and therefore in the cold starts. It is not in the bandwidth figure.

The detector pairs edges from its release on. With ``lead_q`` = 1 the first edge it sees is ph0's, so a ph0 that is late by e is paired with the next ref edge and reads e - T. With ``lead_q`` = 0 an early ph0 reads e + T. After the release the paired error follows every change of e and slips by one period when it passes ±T. This is how a line released on the wrong side runs to 3T/2 in the model as it does on transistors.

``force_top`` and ``force_mid`` pull vctrl to their levels with the time constant of the pump's force path, and take precedence over the detector. With neither force and the detector not released, vctrl holds. A start_preset start loads its preset level into vctrl and the bias in the first cycle with neither force nor release, which is START with the preset held.

The dcc is a first-order lag towards its balance d_0, the duty error of ref at which the high times of ph4 and ph0 are equal. Each cycle in which the detector is released (``rel``) or the search holds the line at mid-window (``force_mid``) the distance d - d_0 decays by exp(-T/tau_dcc). Otherwise the trim keeps its level, and ``dcc_hold`` returns it to its centre, where d equals the input's own duty error.

Flop bits
---------

The order samplers read 0 exactly when 2 delta mod T lies in (0, T/2), with delta = D/4. All eight bits take the same value in the model. A line that does not swing (vctrl below the lowest point of its band's table) reads wrong order and late.

The early/late flop and the window flops see the error folded into [-T/2, T/2). ``lead`` is 1 when the folded error lies below the flop's own zero e_lead. ``win_early`` is 1 when it lies below -Delta_early and ``win_late`` when it lies above Delta_late, in any of the eight reference cycles of a clk625 period, which is how the hold flops present them. All three thresholds are errors at the taps, measured on transistors.

Each clk625 period the harness reads the controls that the RTL set at the rising edge, runs eight reference cycles with them at the falling edge, and drives the bits for the next rising edges. A stopped forwarded clock stops clk625 low. The model then advances no cycle, and each clk625 period of stopped time only applies the forces, the DN current of a detector left released (a clock stopped low holds DN on), the bias lag and the dcc hold. The dcc trim is frozen while the clock is stopped and not held.

The logic bench uses four options of the loop: a static offset (``offset_s``) that moves the zero of the pump so the loop settles that far late, a jitter pattern of eight values (``jitter_s``) added to the ref edges of every clk625 period, a scale on every line delay (``delay_scale``) for drift, and a hook on the harness (``tamper``) that changes the bits before they reach the RTL.

Band search
-----------

The model chooses its band by the sequencer's rule. The detector's reading in band b at level v is

.. math::

   r_b(v) = D_b(v) - T/2 + d_0 + c - e_{lead}

that is the error at the taps with the trim where the dcc holds it during the search, against the flop's own zero. The band is the slowest one with r_b < 0 at the force_mid level, or band 0 when only r_0 at the force_top level is negative. The bench prints the band, the level and r_b there. The lock point is placed in that band where e equals the pump's zero-charge offset.

Parameter file
--------------

The bench writes one JSON file a corner. The copies in ``tests/cases/model/`` name their generator in the file.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Field
     - Unit
     - Content
   * - ``corner``, ``vdd_v``, ``period_s``
     - none, V, s
     - corner name, supply and reference period of the fit
   * - ``line.vctrl_v``
     - V
     - vctrl points of the line table, rising
   * - ``line.delay_s``
     - s
     - D for each of the 8 bands at each point, ``null`` where the line does not swing
   * - ``pump.vctrl_v``
     - V
     - levels of the pump rows
   * - ``pump.error_s``
     - s
     - phase errors of the sweep (fb minus ref), both signs
   * - ``pump.charge_c``
     - C
     - net charge into vctrl over one cycle, one row for each level
   * - ``cf_f``
     - F
     - capacitance on vctrl at the mid-window level
   * - ``force.top_v``, ``force.mid_v``, ``force.tau_s``
     - V, V, s
     - levels of the two forces and the time constant of the force path
   * - ``window.early_s``, ``window.late_s``
     - s
     - Delta_early and Delta_late, both positive
   * - ``window_delta_s``
     - s
     - the smaller of the two
   * - ``detector.lead_offset_s``, ``detector.offset_s``, ``detector.dcc_balance_s``
     - s
     - e_lead, c and d_0
   * - ``bias.tau_s``
     - s
     - tau_b
   * - ``dcc_tau_s``
     - s
     - time constant of the duty-correction loop

Loading fails with an error on a missing file, bad JSON, a missing or non-numeric field, a band whose delay does not fall as vctrl rises, unequal table rows, a pump sweep that does not span both signs, or force levels out of order. A file without the ``window``, ``detector`` and ``bias`` groups loads with both window edges at ``window_delta_s``, the three offsets at zero and no bias lag.

Between table points D follows a monotone piecewise cubic through the points of its band and beyond the table it continues with the end slopes. Q is linear between errors and between levels, and beyond ±40 ps it continues with the end slopes.

Fit
---

Every parameter comes from transistor simulations at the corner that the bench itself runs, each on the block and its next stages with the product's own cells. No gain or capacitance is typed in.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Simulation
   * - line table
     - one transient of the line with every tap loaded as in the product (receiver, dcc held, pre, line, bias, detector buffers, detector, interpolator, output buffers with 10 fF, the logic's input buffers on the detector outputs), vctrl and the band bits stepped between segments: every band at the force_mid level, band 0 at mid - 80 mV, halfway to the top and at the top, band 7 at the top. A second transient reads the searched band at its lock point and 15 mV above it.
   * - table fit
     - band 0's points give a curve A(v), band 7's excess over it is taken as k (A - d_x), and each band is placed between them by its point at mid-window. Measured points replace the fit where they lie. Below 0.2 V each band continues as a + b / I(v) through its two lowest points, with I the pump's current, which mirrors the bias, and a band is marked as not swinging where D would pass 2T.
   * - c, d_0
     - median over the bands at mid-window of the error at the taps minus D - T/2, and of minus half the high-time difference of ph4 and ph0
   * - e_lead, Delta_early, Delta_late
     - the second transient's input duty is stepped by 2 ps a cycle from -24 to +24 ps, and each flop's edge lies midway between the two errors at the taps across which its output changes
   * - pump charge
     - detector, retimer and pump (reference from rbias) through the product's detector buffers with vctrl held at the mid-window level, offsets of 0, ±10 and ±40 ps, the source's current integrated over each cycle; the row is scaled to the other levels by the pump's up and down currents from operating points
   * - force levels and time constant
     - operating points of the pump with each force on a free vctrl, and the admittance of vctrl there at 100 MHz (C over G, top force)
   * - C_f
     - AC admittance of vctrl at 1 GHz with ``cfilt``, the idle pump, the bias and its starved cells and the route on it, at the mid-window level
   * - tau_b
     - -3 dB frequency of vbn and vbp against vctrl (the slower) at the mid-window level, with pre, the line and both window delay cells on the bias
   * - tau_dcc
     - C_trim / (G_dcc · 2 S_rx): the capacitance on trim (AC at 1 MHz), the dcc's output current against the high-time difference of ph4 and ph0 (±2 ps), and the change of ref's high time with trim through the receiver and pre (±50 mV)

The line reads are settled values. The bias settles with a decay ratio near 0.6 a cycle after a step of vctrl, so the first read of each segment is dropped and the last two are extrapolated with the ratio that the run's vctrl segments show (see the failure note on line reads after a step).

The dcc's time constant reads about twice the rx bench's ``dcc_tau_ns`` (94.6 against 47.9 ns at tt). The capacitance and the receiver's gain agree with that bench (473 against 476 fF, 82 against 84 ps/V). The rx bench's loop cases set ph4's high time to T/2 plus the high-time difference that the receiver's gain gives for their trim offset, which is half the difference, so their conductance, and with it the loop bandwidth, comes out twice as large.

Bench
-----

``benches/model.py`` is a command bench, and its decks are built by ``benches/model_blocks.py``. ``make model CORNER=ss`` runs it at one corner. It runs at most two ngspice processes at once, each with one thread in its own subfolder: the force, operating-point and trim runs first, then the line transient beside the pump and dcc transients, then the window transient, then the cold starts. A line run that aborts is run again with Sparse in place of KLU and then at a 1 ps ceiling, and a dcc run at a 1 ps ceiling. It prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ``bandwidth_mhz``
     - -3 dB frequency of a z^-1 / (1 - (1 - a) z^-1) at the lock point
   * - ``loop_gain_a``, ``kdl_ns_per_v``, ``icp_ua``, ``cf_ff``
     - a and its three factors at the lock point
   * - ``band``, ``band_level_v``, ``band_error_ps``
     - the band of the search rule, the level at which it was read and r_b there
   * - ``lock_vctrl_v``
     - the lock point in that band
   * - ``window_early_ps``, ``window_late_ps``, ``lead_offset_ps``
     - Delta_early, Delta_late and e_lead
   * - ``force_top_v``, ``force_mid_v``, ``force_tau_ns``, ``detector_offset_ps``, ``dcc_balance_ps``, ``dcc_tau_ns``, ``bias_pole_mhz``
     - the other fitted parameters
   * - ``correct_starts``
     - of 64 cold starts, the number that end LOCKED with the right phase order and stay locked for 64 more clk625 periods
   * - ``restarted_starts``, ``search_bands``
     - starts that restarted at least once, and the number of bands in which the starts locked
   * - ``lock_time_us``
     - worst of the 64 starts, from reset release to the locked flag; a start that does not lock within 5 us counts 5 us
   * - ``cpu_NAME_min``, ``cpu_min``
     - CPU minutes of each ngspice deck, and of every child process of the bench (Icarus included)

Each start also prints its input frequency, delay scale, preset, band, restarts and lock time.

The 64 starts spread what the logic sees, because RESET forces band 0 and the window top and would make every start the same. Forty forced starts take the input at 8 frequencies from 5 to 3 GHz, each with the line's delays scaled by 0.92, 0.96, 1.0, 1.04 and 1.08, so the search takes other paths and ends in other bands. Twenty-four start_preset starts at 5 GHz are released from vctrl levels evenly spaced from 0 V to vdd, in the band that the search chose. The lowest of them leave a line longer than one period, so the order samplers read a wrong order and the sequencer restarts. The input duty cycles through 48%, 50% and 52% and the reset release moves in 0.37 ns steps against clk625.

The bench exits non-zero when an ngspice run fails or aborts, a wave file or figure cannot be read, a flop's output changes other than once over the sweep, the fit fails, or the cocotb run reports a failure.

Results
-------

The figures below come from one run of the model bench at each corner (``signoff sim`` of bench ``model``, run folders build/final3_tt, build/final3_ss and build/final3_ff): the model fitted to transistor simulations of the blocks from their schematics, with the RTL in the loop for the starts.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``bandwidth_mhz``
     - 113.2
     - 73.6
     - 119.0
   * - ``loop_gain_a``
     - 0.132
     - 0.088
     - 0.139
   * - ``kdl_ns_per_v``, ``icp_ua``, ``cf_ff``
     - 0.373, 38.7, 109.0
     - 0.277, 27.8, 87.3
     - 0.402, 50.0, 144.7
   * - ``band``, ``band_level_v``, ``band_error_ps``
     - 2, 0.355, -0.37
     - 0, 0.337, -0.04
     - 3, 0.373, -9.83
   * - ``lock_vctrl_v``
     - 0.326
     - 0.293
     - 0.325
   * - ``window_early_ps``, ``window_late_ps``
     - 18.65, 15.22
     - 22.29, 15.85
     - 15.25, 12.30
   * - ``lead_offset_ps``, ``detector_offset_ps``, ``dcc_balance_ps``
     - -8.32, -1.68, 1.70
     - -12.06, -1.99, 2.21
     - -4.80, -1.31, 1.31
   * - ``force_top_v``, ``force_mid_v``, ``force_tau_ns``
     - 0.500, 0.355, 0.343
     - 0.472, 0.337, 0.369
     - 0.526, 0.373, 0.337
   * - ``dcc_tau_ns``, ``bias_pole_mhz``
     - 94.6, 384
     - 77.9, 318
     - 115, 441
   * - ``correct_starts``
     - 64
     - 64
     - 64
   * - ``restarted_starts``, ``search_bands``
     - 4, 7
     - 3, 8
     - 4, 5
   * - ``lock_time_us``
     - 1.720
     - 1.926
     - 0.933
   * - ``cpu_min``
     - 6.58
     - 6.60
     - 7.01

In every run the window run was made in the band that the final fit chose (``window_band``). The band reading lies within 0.4 ps of the flop's zero at tt and ss, which is less than the 2 ps step of the duty sweep, so the choice between two adjacent bands there rests on sub-picosecond figures.

At every corner the start_preset starts released from the lowest levels leave the line longer than one period (312, 266 and 220 ps at tt from 0, 0.03 and 0.06 V), the order samplers read a wrong order, and the sequencer restarts and locks after 0.91 us (1.11 us at ss). The worst lock time at tt and ss belongs to a preset start released with ph0 a few picoseconds early, which the early/late flop reads as late (see the failure note on preset starts released on the wrong side). The forced starts lock in bands 1 to 7 at tt, 0 to 7 at ss and 3 to 7 at ff, and the 3 GHz starts take band 7 (band 6 with the delays scaled by 1.08 at ss).

The bench used 6.6 to 7.0 CPU minutes a corner while other benches loaded every core of the machine, against a share of 5 (the ``cpu_NAME_min`` lines of the same runs). The two line transients take about 4.7 minutes of it, the detector and pump run 0.6, the operating points 0.3, the dcc run 0.2 (0.4 more at ff, where the 2 ps run aborted and was run again at 1 ps) and the cold starts about 0.6. The previous revision, which swept the whole product at 56 line points, took 25 to 27 minutes.

Cold start at tt
----------------

.. image:: plots/lock_from_reset_tt.png

The figure shows one start from reset at tt with the input at 52% duty, drawn by ``scripts/plot_lock_from_reset.py`` from the parameter file of build/final3_tt with the RTL in the loop. The search reads bands 4, 2 and 3 at the mid-window force, one dwell each, and keeps band 2, because band 3 reads late against the flop's zero. START then forces vctrl to the window top, the detector is released on the ph0 side, and the error falls to the pump's offset in about 20 reference cycles. The locked flag follows 128 in-window samples later, at 0.56 us.

The parameter files in ``tests/cases/model/``, which the logic bench reads, are still those of the previous revision of the bench, so the logic bench runs with a symmetric window, no detector or dcc offset and no bias lag. With the parameter files of the runs above in their place, 9 of its 26 cases failed in one ``make logic`` run (cold_start_ss, search_band0_top, clock_gap_in_search, clock_gap_in_false_lock, dcc_duty_timeout, dcc_large_start, input_2g5, false_lock_reported and status_cal_fail_reads), because their expected bands, presets and dcc residuals follow the search rule D < T/2 and a dcc that settles at zero duty error. The files stay until those cases follow the fitted detector.

Fault
-----

``tests/faults/filter_value.patch`` types both devices of the filter capacitor in ``cfilt`` with 51 fins in place of 512. The bench measures C_f on the netlist, so a rises about fivefold (the filter is most, not all, of the capacitance on vctrl) and the bandwidth leaves the row's 250 MHz limit. On a patched copy of the project with the netlists rebuilt, the bench at tt (build/fault_tt of that copy) read C_f at 21.2 fF in place of 109.0 fF, a at 0.681 and the bandwidth at 1028.5 MHz, so the bandwidth row failed. The cold starts still locked, because a below 1 still converges.
