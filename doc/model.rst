Phase-domain model
==================

The model is a per-cycle loop in Python (``model/``). It steps the line, the detector and pump, the filter, the forces, the duty-correction loop and the flops once every reference cycle, with every parameter fitted at the corner from transistor simulations of the blocks. The control logic is not modelled. The RTL's ``lulvane_ctrl`` runs in Icarus through cocotb and closes the loop around the model, so the cold starts exercise the same sequencer that is signed off.

Loop equations
--------------

ph0 rises D after ref falls, so with ref high for T/2 + d the error at the detector in reference cycle n is

.. math::

   e[n] = D_b(v[n]) - T/2 + d[n]

where D_b(v) is the line delay of the active band b at vctrl = v and d is the duty error of ref that the dcc leaves. A positive error is a late ph0. While the detector is released, the net charge that the pump delivers in the cycle moves vctrl:

.. math::

   v[n+1] = v[n] + Q(e_p[n], v[n]) / C_f

Q is the net charge per cycle against the paired error e_p and the level of vctrl, and C_f is the whole capacitance on vctrl. Near lock Q = I_cp e and D falls by K_DL a volt, so the error shrinks as e[n+1] = (1 - a) e[n] with

.. math::

   a = K_{DL} I_{cp} / C_f

The loop's phase transfer is a z^-1 / (1 - (1 - a) z^-1). Its -3 dB frequency is

.. math::

   f_{-3dB} = \frac{f_{ref}}{2\pi} \arccos \frac{1 + (1-a)^2 - 2a^2}{2(1-a)}

which is close to a f_ref / 2 pi only for small a. A loop whose magnitude stays above -3 dB up to f_ref / 2 is given f_ref / 2, and a loop with a of 2 or more is unstable and has no bandwidth.

The detector pairs edges from its release on. With ``lead_q`` = 1 the first edge it sees is ph0's, so a ph0 that is late by e is paired with the next ref edge and reads e - T. With ``lead_q`` = 0 an early ph0 reads e + T. After the release the paired error follows every change of e and slips by one period when it passes ±T. This is how a line released on the wrong side runs to 3T/2 in the model as it does on transistors.

``force_top`` and ``force_mid`` pull vctrl to their levels with the time constant of the pump's force path, and take precedence over the detector. With neither force and the detector not released, vctrl holds.

The dcc is a first-order lag. Each cycle in which the detector is released (``rel``) or the search holds the line at mid-window (``force_mid``) the residual duty error decays by exp(-T/tau_dcc). Otherwise the trim keeps its level, and ``dcc_hold`` returns it to its centre, where d equals the input's own duty error.

Flop bits
---------

The order samplers read 0 exactly when 2 delta mod T lies in (0, T/2), with delta = D/4. All eight bits take the same value in the model. A line that does not swing (vctrl below the lowest point of its band that swung on transistors) reads wrong order and late.

The early/late flop and the window flops see the error folded into [-T/2, T/2). ``lead`` is 1 when the folded error is negative. ``win_early`` and ``win_late`` are 1 when the folded error passes -Delta or +Delta in any of the eight reference cycles of a clk625 period, which is how the hold flops present them.

Each clk625 period the harness reads the controls that the RTL set at the rising edge, runs eight reference cycles with them at the falling edge, and drives the bits for the next rising edges. A stopped forwarded clock stops clk625 low. The model then advances no cycle, and each clk625 period of stopped time only applies the forces, the DN current of a detector left released (a clock stopped low holds DN on) and the dcc hold. The dcc trim is frozen while the clock is stopped and not held.

The logic bench uses four options of the loop: a static offset (``offset_s``) that moves the zero of the pump so the loop settles that far late, a jitter pattern of eight values (``jitter_s``) added to the ref edges of every clk625 period, a scale on every line delay (``delay_scale``) for drift, and a hook on the harness (``tamper``) that changes the bits before they reach the RTL.

Parameter file
--------------

The bench writes one JSON file a corner. The copies in ``tests/cases/model/`` name their generator in the file.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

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
     - D for each of the 8 bands at each point, ``null`` where the line did not swing
   * - ``pump.vctrl_v``
     - V
     - levels at which the pump was swept
   * - ``pump.error_s``
     - s
     - phase errors of the sweep (fb minus ref), both signs
   * - ``pump.charge_c``
     - C
     - net charge into vctrl over one cycle, one row for each level
   * - ``cf_f``
     - F
     - capacitance on vctrl at the lock point
   * - ``force.top_v``, ``force.mid_v``, ``force.tau_s``
     - V, V, s
     - levels of the two forces and the time constant of the force path
   * - ``window_delta_s``
     - s
     - Delta of the lock window at the lock point
   * - ``dcc_tau_s``
     - s
     - time constant of the duty-correction loop

Loading fails with an error on a missing file, bad JSON, a missing or non-numeric field, a band whose delay does not fall as vctrl rises, unequal table rows, a pump sweep that does not span both signs, or force levels out of order.

Between table points D follows a monotone piecewise cubic through the points of its band and beyond the table it continues with the end slopes. Q is linear between errors and between levels, and beyond ±90 ps it continues with the end slopes.

Fit
---

Every parameter comes from transistor simulations at the corner that the bench itself runs. No gain or capacitance is typed in.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Simulation
   * - line table
     - the line bench's sweep at 5 GHz only: the whole product with vctrl held by a source, 8 bands at 7 points from 0.2 V to vdd - 0.2 V, every tap loaded by the product's own cells
   * - pump charge
     - the pfdcp bench's offset sweep (detector, retimer, pump with its reference from rbias) at 0.2 V, vdd/2 and vdd - 0.2 V, at 7 offsets from -90 ps to +90 ps (0, ±10, ±40 and ±90 ps), vctrl held by a source whose current is integrated over each cycle
   * - force levels and time constant
     - the pfdcp bench's force runs into ``cfilt`` from 0 V, one for each force; the time constant is fitted to the approach of the top force between 80% and 5% of the starting distance, and serves both forces
   * - C_f
     - AC admittance of vctrl at 1 GHz with ``cfilt`` (a MOS capacitor), the idle pump, the replica bias and the 1 fF route on it, at the lock point; it is held constant over the window in the model
   * - Delta
     - rising delay of ref and of fb through their window delay cells inside ``detect``, biased from rbias at the lock point, on taps of a line at T/2, the shorter of the two
   * - dcc time constant
     - the rx bench's dcc runs (``dcc_tau_ns``)

The lock point is found in the band that the sequencer's search picks: the slowest band whose delay at the mid-window force level is below T/2, or band 0 when only its delay at the window top is. In that band vctrl is placed where D = T/2 plus the pump's zero-charge offset. K_DL is the slope of the band's curve there, I_cp the least-squares slope of Q over errors within ±20 ps at that level, and C_f the value above.

Bench
-----

``benches/model.py`` is a command bench. ``make model CORNER=ss`` runs it at one corner. It prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - ``bandwidth_mhz``
     - -3 dB frequency of a z^-1 / (1 - (1 - a) z^-1) at the lock point
   * - ``loop_gain_a``, ``kdl_ns_per_v``, ``icp_ua``, ``cf_ff``
     - a and its three factors at the lock point
   * - ``lock_band``, ``lock_vctrl_v``
     - the searched band and the lock point in it
   * - ``force_top_v``, ``force_mid_v``, ``force_tau_ns``, ``delta_ps``, ``dcc_tau_ns``
     - the other fitted parameters
   * - ``correct_starts``
     - of 64 cold starts from reset, the number that end LOCKED with the right phase order and stay locked for 64 more clk625 periods
   * - ``lock_time_us``
     - worst of the 64 starts, from reset release to the locked flag; a start that does not lock within 5 us counts 5 us

The 64 starts cover every band at 8 vctrl levels from 0.2 V to vdd - 0.2 V, so their starting delays span the whole range. The input duty cycles through 48%, 50% and 52%, and the reset release moves in 0.37 ns steps against clk625. Each start resets the RTL with its register reset values (enable, auto_band and auto_restart set), so it goes through the band search, the forced start, the release and the lock count.

The block runs that need no lock point go first, at most four at once, each an ngspice process with one thread in its own subfolder of the run folder. They are the rx and dcc runs (``rx``), the line sweep in eight single-band parts (``part0`` to ``part7``), the three pump sweeps (``pump200``, ``pump350``, ``pump500``) and the two force runs. The rx and dcc runs must follow each other, which makes them the longest job, so they start first and the line parts fill the other three workers. The window and capacitance runs at the lock point and the cold starts then follow in the run folder itself. The bench prints the CPU minutes of its child processes as ``cpu_min`` after the figures.

The bench exits non-zero when an ngspice run fails or aborts, a wave file or figure cannot be read, the fit fails, or the cocotb run reports a failure.

Results
-------

The figures below come from one run of the model bench at each corner (``signoff sim`` of bench ``model``): the model fitted to transistor simulations of the blocks from their schematics, with the RTL in the loop for the starts.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``bandwidth_mhz``
     - 106.5
     - 78.5
     - no figure
   * - ``loop_gain_a``
     - 0.125
     - 0.094
     - no figure
   * - ``kdl_ns_per_v``
     - 0.318
     - 0.254
     - no figure
   * - ``icp_ua``
     - 41.6
     - 31.5
     - no figure
   * - ``cf_ff``
     - 105.7
     - 85.4
     - no figure
   * - ``lock_band``, ``lock_vctrl_v``
     - 3, 0.346
     - 1, 0.316
     - no figure
   * - ``force_top_v``, ``force_mid_v``
     - 0.495, 0.359
     - 0.472, 0.337
     - no figure
   * - ``delta_ps``
     - 10.7
     - 12.6
     - no figure
   * - ``dcc_tau_ns``
     - 49.3
     - 38.2
     - no figure
   * - ``correct_starts``
     - 64
     - 64
     - no figure
   * - ``lock_time_us``
     - 0.56
     - 0.56
     - no figure

At ff the line sweep of this table's runs aborted (see the failure note on the line sweep at ff). The ff file in ``tests/cases/model/`` is now the bench's own output from the run described under "Run at ff" below, as are the tt and ss files.

The bench used 22.6 CPU minutes at tt and 28.3 CPU minutes at ss on one thread (about 38 minutes of wall time each on the shared machine), against a target of 8. The whole-product line sweep took about half of it, the three pump sweeps (detector buffers, detector, retimer, pump and replica bias) about a fifth and the rx bench's dcc runs another fifth. The cold starts took about one minute. A line table of 4 points a band in place of 7 moved K_DL by up to 25% at tt, so the sweep keeps 7 points.

With the block runs at once, the tt run build/h_par/model_tt8 (transistors, with ``klu`` in signoff's header, which was later taken out again because it failed other benches' operating points; its line points match the Sparse line run build/s3/line_tt within 0.0001 ps) took 8.7 minutes of wall time for 26.6 CPU minutes, on a machine whose other four cores ran lock benches. An earlier run with the line sweep in four parts of two bands (build/h_par/model_tt) took 11.7 minutes, because two of those parts had to follow each other on one worker. Both printed the same figures, and their line points match the single-session line run build/s3/line_tt within 0.0001 ps.

Cold start at tt
----------------

.. image:: plots/lock_from_reset_tt.png

The figure shows one start from reset at tt with band 0 and vctrl at 0.2 V before reset and the input at 52% duty. It was drawn by ``scripts/plot_lock_from_reset.py`` from the model that the bench fitted at tt (``tests/cases/model/tt.json``), with the RTL in the loop. The search reads bands 4, 2 and 3 at the mid-window force, one dwell each, and keeps band 3, which is early there by 4 ps. START then forces vctrl to the window top, the detector is released on the ph0 side, and the error falls from -27 ps to the pump's offset in about 20 reference cycles. The locked flag follows 128 in-window samples later, at 0.56 us.

Fault
-----

``tests/faults/filter_value.patch`` types both devices of the filter capacitor in ``cfilt`` with 51 fins in place of 512. The bench measures C_f on the netlist, so it reads 18.0 fF in place of 105.7 fF at tt, a rises from 0.125 to 0.735 and the bandwidth from 106 MHz to 1266 MHz, which fails the row's 250 MHz limit. This was run at tt on a patched copy of the project with the netlists rebuilt (model bench, transistors). The cold starts still lock, because a below 1 still converges. The fault is now planted in CI's faults check, which reruns the model bench at every corner; in the fresh-clone CI run of commit a60a6b8 the bandwidth row failed under it, so the fault was caught.

Runs of this revision
---------------------

With the dcc stopped outside the search and the released detector, and the pump's two-stage follower in place, the bench was run again (``signoff sim`` of bench model, run folders build/s2/model_tt and build/s3/model_ff; the model fitted to transistor block runs, RTL in the loop). At tt it gave bandwidth 105.6 MHz (a = 0.124, K_DL 0.323 ns/V, I_cp 42.5 uA, C_f 110.6 fF), lock band 3 at 0.344 V, 64 of 64 starts correct and a worst lock time of 0.562 us. At ff, with the detector outputs loaded by the logic's inputs in the line sweep, it ran without a rerun point and gave bandwidth 121.0 MHz (a = 0.141, K_DL 0.357 ns/V, I_cp 59.3 uA, C_f 150.5 fF), lock band 4 at 0.350 V, window delta 9.5 ps, 64 of 64 starts correct and a worst lock time of 0.562 us.
