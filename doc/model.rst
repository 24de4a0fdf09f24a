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

which is close to a f_ref / 2 pi only for small a. A loop whose magnitude stays above -3 dB up to f_ref / 2 is given f_ref / 2, and a loop with a of 2 or more is unstable and has no bandwidth. The bias pole lies at 968, 798 and 1109 MHz at tt, ss and ff (model bench's .ac of rbias on transistors, CI run of 954bd71), 10.6, 14 and 10.5 times the loop bandwidth, so it only just lies outside ten times the bandwidth at tt and ff. It is kept in the per-cycle model and therefore in the cold starts, but not in the bandwidth figure.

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

Every parameter comes from transistor simulations at the corner that the bench itself runs, each on the block and its next stages. The decks instantiate the product's own cells and take their wiring from the circuit files, so a change to ``front``, ``clkin`` or ``dll_core`` reaches the fit without a copy in the bench. No gain or capacitance is typed in.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Simulation
   * - line table
     - one transient of ``lulvane`` in which ``dll_core`` is read from its file and its divider, detector, retimer, pump and filter are left out. Every tap then carries the product's loads (``front`` with the dcc held, ``detect``, the interpolator, the output buffers with 10 fF, and the logic's input buffers on the detector outputs). vctrl and the band bits are stepped between segments: every band at the force_mid level, band 0 at mid - 80 mV, halfway to the top and at the top, band 7 at the top. The window transient below adds the searched band at its lock point, where the median of its reads within 6 ps of lock gives D.
   * - table fit
     - band 0's points give a curve A(v), band 7's excess over it is taken as k (A - d_x), and each band is placed between them by its point at mid-window. Measured points replace the fit where they lie. Below 0.2 V each band continues as a + b / I(v) through its two lowest points, with I the pump's current, which mirrors the bias, and a band is marked as not swinging where D would pass 2T.
   * - c, d_0
     - median over the bands at mid-window of the error at the taps minus D - T/2, and of minus half the high-time difference of ph4 and ph0
   * - e_lead, Delta_early, Delta_late
     - a second transient keeps the detector, retimer and pump of ``dll_core``, holds the dcc and vctrl at the lock point of the searched band, and changes the input's high time every cycle. The 33 steps run from -19 to +27.1 ps, 0.6 ps apart from -19 to -12.4 ps and 1.1 ps apart from +15 ps up, where the window edges lie at every corner. ph0 moves about 1.4 ps for each picosecond of input duty on the early side and 0.75 ps on the late side, so each edge lies between two reads 0.6 to 0.9 ps apart. Nine coarser steps between them serve the lead flop's edge and the pump's knots. Each flop's edge lies midway between the two reads across which its output changes. The printed window edges are offsets of fbd's rise from the nearest refd rise (fbd minus refd, the detector buffers' outputs). The model compares the error at the taps, so it takes the same edges on that axis.
   * - pump charge
     - the same sweep with ``rel`` raised during its first cycle and ``lead_q`` high, so that the retimer pairs each fbd edge with its own refd edge. The source that holds vctrl takes the pump's net charge, which is integrated over one period around each pair of edges. The first read after the release is left out, because the release can cut its pulse. A straight line through the reads within 5 ps of each of -20, -10, 0, 10 and 20 ps gives the row at the lock level, and the row is scaled to the other levels by the pump's up and down currents from operating points.
   * - force levels and time constant
     - operating points of the pump with each force on a free vctrl, and the admittance of vctrl there at 100 MHz (C over G, top force)
   * - C_f
     - AC admittance of vctrl at 1 GHz with ``cfilt``, the idle pump, the route and both copies of ``rbias`` in ``front``, at the mid-window level
   * - tau_b
     - -3 dB frequency of vbn and vbp against vctrl (the slower) at the mid-window level
   * - tau_dcc
     - C_trim / (G_dcc · S_hd): the capacitance on trim (AC at 1 MHz on the dcc, the receiver and trim's route), the dcc's output current against the high-time difference of ph4 and ph0 (±2 ps, driven through 500 ohm), and the change of that difference with trim in two copies of ``front`` whose trims are held 50 mV either side of the centre

The force, pump-current, C_f and tau_b decks hold ``front`` and ``clkin`` as element lines read from the circuit files, without the receiver, with ck held high and band 0. The receiver's inputs are coupled through capacitors, so without a clock it finds no operating point (see the failure note on the front's operating point). The transient decks keep it and hold ck and ckb with ``.ic`` at the start.

The line reads are settled values. The bias settles with a decay ratio near 0.6 a cycle after a step of vctrl, so the first read of each segment is dropped and the last two are extrapolated with the ratio that the run's vctrl segments show (see the failure note on line reads after a step).

Bench
-----

``benches/model.py`` is a command bench, and its decks are built by ``benches/model_blocks.py``. ``make model CORNER=ss`` runs it at one corner. It runs one ngspice process at a time, with one thread, each deck in its own subfolder: the force, operating-point and trim runs, the dcc transient, the line transient, the window transient and then the cold starts. The two loaded-line transients run with a 3 ps ceiling on the time step. The line deck of run build/m_base_tt (an earlier revision of this bench, 2 ps ceiling) was run again at 3 ps in a development folder that was not kept, and every segment's delay and error read within 0.2 ps of the 2 ps run for 13% less CPU. A 4 ps ceiling aborted at the first input edge. A line run that aborts is run again with Sparse in place of KLU, because KLU finds no operating point for the line run at ss, then at 2 ps and at 1 ps. A dcc run that aborts is run again at 2 ps and at 1 ps.

The dcc run takes its clocks from behavioural sources that follow the same corner points as a pwl source. A pwl voltage source sets a breakpoint at every corner, where ngspice cuts the step to a tenth and restarts it with backward Euler, and with such sources the dcc's duty gain at a 3 ps ceiling lay 4.6% from a run at 1 ps. The loaded-line runs keep pwl sources for the forwarded clock, because with behavioural ones the line run took 13% more CPU (failure note "Behavioural forwarded clock slowed the line run"). Each clock reaches its node through 50 ohm (500 ohm for the dcc's test clocks) scaled by res_scale, and each of those nodes carries 0.15 fF of wire.

It prints these figures:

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
   * - ``window_early_ps``, ``window_late_ps``
     - the window edges as offsets of fbd from refd, early edge positive
   * - ``window_early_tap_ps``, ``window_late_tap_ps``, ``lead_offset_ps``
     - Delta_early, Delta_late and e_lead, as errors at the taps
   * - ``pump_offset_ps``
     - error at the taps at which the fitted pump delivers no net charge, at the lock point
   * - ``force_top_v``, ``force_mid_v``, ``force_tau_ns``, ``detector_offset_ps``, ``dcc_balance_ps``, ``dcc_tau_ns``, ``bias_pole_mhz``
     - the other fitted parameters
   * - ``dcc_trim_ff``, ``dcc_gain_na_per_ps``, ``dcc_duty_gain_ps_per_v``, ``ref_duty_gain_ps_per_v``
     - the factors of tau_dcc, and the change of ref's high time with trim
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

The bench exits non-zero when an ngspice run fails or aborts, a wave file or figure cannot be read, a flop's output changes other than once over the sweep, a knot of the pump row has under three reads within 5 ps or the row does not rise with the error, the fit fails, or the cocotb run reports a failure.

Results
-------

The figures below come from one run of the model bench at each corner (``signoff sim`` of bench ``model``, runs build/runs/fin3_model_tt, build/runs/fin3_model_ss and build/runs/fin3_model_ff): the model fitted to transistor simulations of the blocks from their schematics, with the RTL in the loop for the starts. The figure in parentheses is that of the previous revision of the bench on the same netlists, from the CI run of 44e6e0b (run folders build/signoff/lulvane/spec/model/tt, ss and ff of that clone).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - ``bandwidth_mhz``
     - 90.58 (91.27)
     - 57.05 (57.01)
     - 106.13 (106.24)
   * - ``loop_gain_a``
     - 0.1075 (0.1082)
     - 0.0692 (0.0691)
     - 0.1247 (0.1248)
   * - ``kdl_ns_per_v``
     - 0.3725 (0.3747)
     - 0.2432 (0.2433)
     - 0.3971 (0.3965)
   * - ``icp_ua``
     - 31.64 (31.68)
     - 24.92 (24.90)
     - 46.10 (46.22)
   * - ``cf_ff``
     - 109.66 (109.66)
     - 87.64 (87.64)
     - 146.83 (146.83)
   * - ``band``
     - 2 (2)
     - 0 (0)
     - 4 (4)
   * - ``band_level_v``
     - 0.3548 (0.3548)
     - 0.3368 (0.3368)
     - 0.3731 (0.3731)
   * - ``band_error_ps``
     - -3.87 (-4.24)
     - -1.62 (-2.03)
     - -6.17 (-3.37)
   * - ``lock_vctrl_v``
     - 0.3178 (0.3172)
     - 0.2926 (0.2926)
     - 0.3395 (0.3396)
   * - ``window_early_ps``
     - 16.19 (16.98)
     - 19.28 (20.16)
     - 14.40 (14.25)
   * - ``window_late_ps``
     - 16.82 (16.51)
     - 20.66 (20.14)
     - 14.65 (14.35)
   * - ``window_early_tap_ps``
     - 16.96 (17.75)
     - 19.92 (20.74)
     - 15.06 (14.92)
   * - ``window_late_tap_ps``
     - 17.67 (17.33)
     - 21.31 (20.80)
     - 15.39 (15.09)
   * - ``lead_offset_ps``
     - -7.28 (-6.91)
     - -8.03 (-7.61)
     - -3.71 (-6.52)
   * - ``detector_offset_ps``
     - -2.25 (-2.25)
     - -2.60 (-2.60)
     - -1.65 (-1.67)
   * - ``pump_offset_ps``
     - 0.71 (0.88)
     - 0.25 (0.25)
     - 1.28 (1.22)
   * - ``force_top_v``
     - 0.4996 (0.4996)
     - 0.4721 (0.4721)
     - 0.5258 (0.5258)
   * - ``force_mid_v``
     - 0.3548 (0.3548)
     - 0.3368 (0.3368)
     - 0.3731 (0.3731)
   * - ``force_tau_ns``
     - 0.344 (0.344)
     - 0.370 (0.370)
     - 0.338 (0.338)
   * - ``dcc_balance_ps``
     - 2.00 (2.00)
     - 2.61 (2.61)
     - 1.57 (1.58)
   * - ``dcc_tau_ns``
     - 58.9 (56.2)
     - 40.8 (40.8)
     - 74.7 (75.9)
   * - ``dcc_trim_ff``
     - 473 (473)
     - 372 (372)
     - 639 (639)
   * - ``dcc_gain_na_per_ps``
     - -47.36 (-47.37)
     - -55.13 (-55.16)
     - -47.57 (-47.55)
   * - ``dcc_duty_gain_ps_per_v``
     - 169.5 (177.7)
     - 165.3 (164.9)
     - 179.7 (177.0)
   * - ``ref_duty_gain_ps_per_v``
     - 90.9 (95.1)
     - 82.5 (81.5)
     - 95.5 (95.3)
   * - ``bias_pole_mhz``
     - 968 (968)
     - 798 (798)
     - 1109 (1109)
   * - ``correct_starts``
     - 64 (64)
     - 64 (64)
     - 64 (64)
   * - ``restarted_starts``
     - 4 (4)
     - 3 (3)
     - 4 (4)
   * - ``search_bands``
     - 7 (7)
     - 8 (8)
     - 5 (5)
   * - ``lock_time_us``
     - 1.721 (1.721)
     - 1.924 (1.924)
     - 1.721 (1.721)
   * - ``cpu_min``
     - 6.09 (5.70)
     - 6.31 (6.07)
     - 7.74 (7.25)

Every row holds at every corner, and the band, the search levels, the forces, C_f, the bias pole, the line reads and every start are as before, as are the detector offset and the dcc's balance within 0.02 ps. The bandwidth moves by -0.8%, +0.1% and -0.1% at tt, ss and ff, because the pump's knots are fitted to reads at other offsets and the first read after the release is left out, and the pump's zero moves by 0.17 ps, less than 0.01 ps and 0.06 ps. The window edges move because the sweep now steps finer near them. At tt the early flop changes between 15.73 and 16.65 ps in this run, and the previous run read 16.30 ps in window and 17.67 ps out of window, so both place the edge between 16.30 and 16.65 ps. At ss the early flop reads 0.361 V at 19.71 ps, 29 mV above its threshold, so the edge lies close to that read and 0.4 ps above the printed figure. The lead flop's edge is found between reads 3 ps apart. At ff it reads 0.394 V at -4.98 ps, 27 mV above its threshold, where the previous run read 0.128 V at -4.69 ps, so both place the edge near -4.9 ps, but the printed figure, midway to the next read, moves from -6.52 to -3.71 ps and the band's reading with it. At tt and ss it moves by up to 0.42 ps. The duty loop's time constant at tt is 4.8% longer, because the high-time difference of ph4 and ph0 changes 169.5 ps/V with trim against 177.7 before. Both dcc decks run again at a 1 ps ceiling read 169.8 and 169.6 ps/V and 58.8 and 58.9 ns (previous and present deck, development runs in build/probe/dcc1p), so the present figure is the settled one and the breakpoints had put the previous deck 4.6% off at 3 ps. At ss and ff the time constant moves by less than 1.6%.

The bench printed 6.09, 6.31 and 7.74 CPU minutes at tt, ss and ff with the machine at a load of 2 to 6, against 5.70, 6.07 and 7.25 in the CI run at a load of about 8 and 6.66 for the previous bench at tt (build/runs/base_model_tt, load 6 to 8). The CPU time of one deck varied by up to 45% between runs on this machine (the window run at tt took 1.68 minutes in build/runs/fin1_model_tt and 2.43 in build/runs/fin_model_tt), so these figures show no cut beyond that spread. The cold starts took 21 s of wall time at tt against 35 s, because the model's curves are evaluated with plain floats and the bisect module in place of numpy scalars, with results equal to the last bit (a check of 3,000 random points and 300 clk625 periods on the parameter file of build/runs/base_model_tt). That saves about 0.25 CPU minutes at every corner, and the window run's one more read costs about 0.05. The two loaded-line runs take about 80% of the bench, at the 3 ps ceiling that keeps their reads within 0.2 ps of a 2 ps run, and a behavioural forwarded clock made them slower (failure note "Behavioural forwarded clock slowed the line run"). At ff every loaded-line run and the dcc run still abort at 3 ps and run again at 2 ps (failure note "Loaded-line runs abort at a 3 ps ceiling at ff"). The bench therefore does not reach its share of 5 minutes, at ff by about half.

Each window edge reads 0.6 to 0.85 ps narrower as an offset of fbd than as an error at the taps, because fbd's offset from refd moves about 3% less than ph0's error over the sweep. The window is widest at ss (about 20 ps) and narrowest at ff (about 14.5 ps).

D falls by about 5 ps over the late side of the duty sweep, from 100.0 ps near lock to 94.8 ps at +21.1 ps of error at tt (build/runs/fin3_model_tt), although the input's duty moves ref's fall and not its rise. The cause is not studied, and only the reads within 6 ps of lock give D at the lock point.

The search chose bands 2, 0 and 4 at tt, ss and ff, the bands that the lock bench chose in the CI run of 44e6e0b, and the window run was made in that band at its lock point. The band's reading lies 1.6 to 3.9 ps below the flop's zero.

The starts lock in bands 1 to 7 at tt, 0 to 7 at ss and 3 to 7 at ff. At every corner the start_preset starts released from the lowest levels leave the line longer than one period, the order samplers read a wrong order, and the sequencer restarts and locks after 0.91 us (1.11 us at ss). The worst lock time, 1.721, 1.924 and 1.721 us, belongs to the preset start released just above the lock point (0.335 V at tt, against 0.318 V), which restarts once (see the failure note on preset starts released on the wrong side).

Window edges against the order bench
------------------------------------

In the product the window flops are read while the detector is released, in ACQUIRE and LOCKED, so refd and fbd then carry the detector and the retimer and their switching as well as the detector cell. The model's window run has the same loads, releases the detector and is made in the sequencer's band, and only vctrl is held by a source. The order bench leaves the detector, the retimer and the pump out of its deck and chose band 3 at 0.3393 V at tt, one band slower than the sequencer's rule. In the CI run of 44e6e0b it read the edges at 15.50 / 15.71, 19.23 / 18.88 and 14.12 / 13.92 ps (early / late at tt, ss and ff).

The causes were separated at tt by development runs of the previous revision of the window deck in band 3 at 0.3393 V, each with one change.

.. list-table:: Window edges at tt (transistors)
   :header-rows: 1
   :widths: 40 18 18 12 12

   * - Run
     - Detector, retimer and pump
     - Input pattern
     - Early (ps)
     - Late (ps)
   * - build/runs/fin3_model_tt, band 2 at 0.3178 V
     - released
     - duty sweep
     - 16.19
     - 16.82
   * - build/probe/win/band3
     - released
     - duty sweep
     - 17.07
     - 16.84
   * - build/probe/win/nopump3
     - left out
     - duty sweep
     - 15.70
     - 16.78
   * - build/probe/win/single3
     - released
     - single events
     - 17.2
     - 17.1
   * - order bench, CI run of 44e6e0b
     - left out
     - single events
     - 15.50
     - 15.71

The three development runs step 1.1 to 1.4 ps of offset near the edges, so each of their sweep edges is known within 0.7 ps. The single events were 14 cycles at -16 to -17.2 ps and +18 to +19.8 ps of input duty, each between cycles at 0 ps, and their edges are the offsets at which the flop's read crosses vdd/2. Over those events the reads rise from 0.26 to 0.38 V (early flop) and from 0.06 to 0.47 V (late flop), so a flop near its edge is not yet resolved half a period after its clock edge.

In band 3 the detector, the retimer and the pump move the early edge out by 1.4 ps and the late edge by less than 0.5 ps, and single events read within 0.3 ps of the sweep. The band moves the edges as well. In band 2 the early flop changes between 15.73 and 16.65 ps and the late flop between 16.44 and 17.20 ps (build/runs/fin3_model_tt), against about 17.1 ps for both in band 3. The order bench therefore reads its window in a band that the sequencer does not choose and without the detector, and on the early side the two effects partly cancel. The edges that the sequencer's window flops see are those of the model's window run, so the model's reading is kept, with the finer sweep of failure note "Window edge moved by one sweep step". The cause of the detector's effect within the cells was not studied. The two benches can agree within 1 ps only once the order bench reads the window in the sequencer's band with refd and fbd loaded by the detector, the retimer and the pump. The order deck was mended in this way, and in the CI run of 954bd71 (transistors) the two benches read early / late edges of 16.19 / 16.82 and 16.29 / 16.45 ps at tt, 19.28 / 20.66 and 20.21 / 20.08 ps at ss, and 14.40 / 14.65 and 14.42 / 14.41 ps at ff, within 0.93 ps of each other.

Cold start at tt
----------------

.. image:: plots/lock_from_reset_tt.png

The figure shows one start from reset at tt with the input at 52% duty, drawn by ``scripts/plot_lock_from_reset.py`` from the parameter file of build/final3_tt (the previous revision) with the RTL in the loop. It has not been drawn again from this revision's fit. The search reads bands 4, 2 and 3 at the mid-window force, one dwell each, and keeps band 2, because band 3 reads late against the flop's zero. START then forces vctrl to the window top, the detector is released on the ph0 side, and the error falls to the pump's offset in about 20 reference cycles. The locked flag follows 128 in-window samples later, at 0.56 us.

The parameter files in ``tests/cases/model/``, which the logic bench reads, are still those of the previous revision of the bench, so the logic bench runs with a symmetric window, no detector or dcc offset and no bias lag. Its cases now expect the band of the sequencer's rule and measure the dcc's residual from its balance, which changes nothing on those files (failures = 0 in one run of ``benches/logic.py``). With the parameter files of build/m_fin_tt, build/m_fin_ss and build/m_fin_ff in their place, one run of ``benches/logic.py`` failed 4 of the 26 cases:

- false_lock_reported and clock_gap_in_false_lock start at a harmonic preset in band 7 at 0.070 V (D = 300 ps), which the new table reaches at 5 GHz, and the sequencer ends in LOCKED instead of FALSE_LOCK.
- input_2g5 and status_cal_fail_reads expect CAL_FAIL at 2.5 GHz, but the new table has band 7 reach T/2 = 200 ps at 0.231 V, and the loop locks there.

The new table extends band 7 below mid-window through the fit from band 0's curve, where the previous table marked band 7 as not swinging below 0.3 V, and neither has been checked against the line bench. The files therefore stay until these four cases are settled.

Fault
-----

``tests/faults/filter_value.patch`` types both devices of the filter capacitor in ``cfilt`` with 51 fins in place of 512. The bench measures C_f on the netlist, so a rises about fivefold (the filter is most, not all, of the capacitance on vctrl) and the bandwidth leaves the row's 250 MHz limit. On a patched copy of the project with the netlists rebuilt, the bench at tt (build/fault_tt of that copy) read C_f at 21.2 fF in place of 109.0 fF, a at 0.681 and the bandwidth at 1028.5 MHz, so the bandwidth row failed. The cold starts still locked, because a below 1 still converges.
