Loop design
===========

The loop is first order. Each reference cycle the pump moves vctrl by I_cp times the phase error over C_f, and the line answers with K_DL times that change, so the error shrinks by the factor (1 - a) a cycle with a = K_DL I_cp / C_f. The pump current is mirrored from the replica bias, so it follows the starving current and not the band's load. K_DL at the lock point is measured by the lock bench itself at every corner (preset_kdl_ns_per_v in the tables below).

Lock bench
----------

The lock bench (``benches/lock.py``) is a command bench. At whatever corner it runs, it first finds its presets in at most six short reads of the product deck on transistors, then runs the whole DLL from those presets with the logic cosimulated. Both kinds of run contain the same top level ``lulvane`` (receiver, duty correction, conditioning stage with ref's tap loads, line and its bias, the second bias of the stages off the line, detector buffers, detector, retimer, pump and filter, order and window flops, divider, interpolator and the ten output buffers into 10 fF each). The forwarded clock is a differential pulse of 200 mV peak with 30 ps edges from 50 ohm on each side, at a common mode of 0.375 V. Nothing is chosen from the supply voltage or the corner's name.

Preset reads
~~~~~~~~~~~~

In a read, the logic's outputs are tied to the rails, so the detector is held, the interpolator code is 0, and the band bits and the force are those of the read. The detector bits drive the logic's input buffers (kit buffers), as in the lock run. trim is held by a bench source. vctrl is either left to the pump under force_mid or force_top, or held by a bench source at one or more levels in turn. Each level is measured over its last two cycles:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - line delay D
     - each falling edge of ref followed through ph1 to ph4 falling, then ph0's rise beside it, minus the ref fall, which holds up to two periods
   * - detector error
     - ph0's rise minus the ref rise that follows the same ref fall, as the detector pairs them (positive when the line is too long)
   * - high-time difference
     - mean high time of ph4 minus that of ph0, both at vdd/2
   * - dcc input
     - mean of the dcc's inverted ph0 (ph0b) minus that of its inverted ph4 (ph4b), the difference that its averaging filters settle to
   * - early/late flop
     - the share of cycles in which the ``lead`` output is high at the ref fall after the pair that it decided
   * - order
     - wrong when all eight order samplers are high
   * - level
     - mean of vctrl over the measured cycles

Under ``uic`` the first edges pull vbn about 40 mV below its bias solve, and the filter's MOS capacitor kicks vctrl. vbn also follows a vctrl step with a time constant near four cycles. Bench switches therefore hold vbn and vbp, and under a force vctrl too, at the bias solve of each level for the first 0.4 ns of that level, where the bias solve is an operating point of the receiver, the replica bias and the pump at that level's vctrl and the read's trim, with the receiver's coupling nodes moved to their settled level (see the start state below). The second rbias, which biases pre, the dummy stage and the window delays, is the same cell on the same vctrl and carries only gates, so its nodes start from the same solve and its vbnaux and vbpaux are held like vbn and vbp. A level is then within 0.5 ps of its settled error after six cycles from the start of a read and after four from a vctrl step (see the failure note on the reads' start). The first level of a read runs 8 cycles (9 under a force), every later level 6, and one extra period closes every read, so ph0 still rises for the last measured ref fall. A read saves only the vectors that it measures and uses the lock run's tolerances (vntol 10 uV, abstol 0.1 nA), which moved the first read's error by 0.004 ps.

Band choice
~~~~~~~~~~~

The band follows the sequencer's rule: the slowest band whose early/late flop reads ph0 ahead of ref, with the order right, at the force_mid level, by three steps of a binary search from band 4, and band 0 read at the force_top level when no step reads early. A band reads early when the flop is high in more than half of its measured cycles. Band 0 read late at the top ends the bench with CAL_FAIL, as it ends the search.

The dcc runs through the search and settles each trial band where its own output current is zero. The bench therefore reads each band at the trim where the dcc holds. That trim puts ph4's high time 0.22 to 0.41 ps above ph0's at the lock point in the runs below, not level with it, because the dcc compares the means of its own inverters' outputs through its own amplifier. The bench finds the dcc's zero from a DC sweep of the dcc alone, with rel high, trim held at the read's level, the receiver on trim as in the product, and the inverter outputs ph0b and ph4b driven at the read's means, ph0b swept 40 mV either side of ph4b. The zero is the dcc input at which the current into trim changes sign.

The first read (band 4 under force_mid, trim at vdd/2 where hold leaves it) gives the force level that the pump holds under switching. The second read holds vctrl at that level and trim 0.03 V away, toward the dcc's zero, so the two give the trim's effect on the dcc input (the dcc gain), on the high-time difference (the trim gain) and on the detector error. The band 4 decision comes from the one of the two nearer the zero. Every later band is read at the trim where the dcc would hold in the band before, which it would have reached there, and the fallback read at the window top keeps the last trial's trim, because the dcc stops while force_top is asserted. The printed search figures are those of the read that chose the band.

.. list-table::
   :header-rows: 1

   * - Read
     - Band
     - vctrl
     - trim
   * - 0
     - 4
     - force_mid
     - vdd/2
   * - 1
     - 4
     - the level of read 0
     - vdd/2 +/- 0.03 V
   * - 2, 3
     - the next two steps of the search
     - the level of read 0
     - the dcc's hold in the band read before
   * - 4 (only when reads 0 to 3 read late)
     - 0
     - force_top
     - the dcc's hold in band 1
   * - last
     - the band chosen
     - from the search level down to 0.1 V in equal steps of at most 0.1 V, in one read
     - the dcc's hold in the chosen band

Lock point and preset
~~~~~~~~~~~~~~~~~~~~~

The last read steps vctrl down from the search level to 0.1 V, half the window's margin below its bottom, in the chosen band. The preset may sit below the pump's window, because it is a held level that the loop leaves at the release, and the rbias floor keeps every band switching there. Band 0 at ss needs it: it reaches only +32.1 ps at 0.193 V and +42.5 ps at 0.100 V. The chosen band's search read, moved to this trim by the measured gains, is its first point. The bench interpolates the dcc input at the lock point (error 0) and takes the trim at which it equals the dcc's zero, since the dcc holds trim there once the loop has settled. The zero is solved again at that trim, because the dcc's output devices see trim on their drains. All points are then moved to that trim. The high-time difference that the preset trim gives at the lock point is printed as preset_high_difference_ps. vctrl is found where the error is 0 (the lock point) and +40 ps (the preset) on a quadratic through the two points around each target and the next point above them, so the line starts 40 ps too long and the release goes to ref first. The point below is left out because the line stops slowing near the bottom (band 2 at tt reads +50.5 ps at 0.218 V and +59.4 ps at 0.150 V). K_DL is the slope of the same quadratic at the lock point.

Where the line cannot be made 40 ps long above 0.1 V, the preset is 0.1 V and the bench says so. The preset error that the bench prints is the one measured in the lock run itself, over the three cycles before the release, and not the interpolated one.

Start state
~~~~~~~~~~~

The deck still runs with ``uic``. The band loads now have an operating point, but the divide-by-8 has none, and the transient operating point of the whole deck did not finish in 340 s of CPU (see the failure note on the operating point). Every ``.ic`` is therefore either found by the bench or a documented start state:

.. list-table::
   :header-rows: 1

   * - Nodes
     - Start level
   * - vdd and vddl
     - the supply, so that capacitors to vdd start without the supply's step across them
   * - vctrl and trim
     - the presets found by the reads
   * - nodes of the receiver, both replica biases and the pump
     - an operating point of the receiver, one replica bias and the pump alone, solved by the bench at the run's vctrl and trim with each clock input at its own mean level for the run's duty; the input nodes start there too, so the coupling capacitors carry the charge of the mean input
   * - the receiver's coupling nodes (gp and gn)
     - the DC solve moved by the shift that a 40 ns run of the receiver alone on the bench's input clock gives them (their mean over its last 25 cycles less their DC solve), solved at the first read's trim and again wherever trim has moved more than 20 mV, then lowered by the kick that the product's first edges give them, which the first read measures as their mean over its first two cycles less their start
   * - channel nodes of the band capacitors (line, conditioning stage and window delays)
     - 0 V for a bit that is on, vdd/2 (a tap's mean level) for a bit that is off
   * - the dcc's averaging filters
     - vdd/2, their level at balance
   * - vctrl and trim in the first nanosecond
     - held at their presets by bench switches, because under ``uic`` the MOS capacitors of the filter and the dcc start with their inner nodes at 0 V and would kick vctrl by about 0.18 V in the first step
   * - vbn, vbp, vbnaux and vbpaux in the first 0.4 ns
     - held at the bias solve by bench switches, as in the reads, so the line has settled at its preset before the release
   * - the divider's nine dynamic nodes
     - 0 V, one of the start states from which the div8 bench shows it dividing by 8

Every other node starts at 0 V and settles within the first cycles, long before the release. Under the switching input the coupling nodes settle 7 and 11 mV below their DC solve (tt, trim 0.35 V), 4.3 mV apart, with a time constant near 6 ns. Started at the DC solve, a read at the lock point showed a high-time difference 1.7 ps below the one that the lock run settled to (failure note on the trim preset). The product's first edges also lift both nodes by 11 to 15 mV, from which they fall back with the same time constant, so a read started at their settled levels still measured the dcc's input 1.5 to 2 mV low (failure note on the coupling nodes' kick).

Lock run
~~~~~~~~

The logic is the bench-side wrapper ``lock_logic`` (``benches/lock_logic.sv``, built by ``make rtl``) cosimulated in Icarus through d_cosim. It contains the product top ``lulvane_logic`` and a bus master that writes BAND, PI and CTRL from its straps after reset. The straps are tied to the rails at the logic's bridge: enable, auto_band off, auto_restart on, start_preset on, the band found by the reads and code 0. rst_n rises at 0.1 ns. pclk runs at 800 MHz from its own source, asynchronous to clk625. The straps, rst_n and pclk reach only the logic, so they pass through no kit cell. The detector bits reach the logic through kit buffers, and every logic output reaches the analog blocks through a kit buffer. With the start_preset strap the wrapper holds force_top, force_mid, dcc_hold and rel low until the product has left RESET. This is bench behaviour, standing for presets loaded before the run, and it keeps the preset vctrl and trim through the register writes.

Under start_preset nothing that the logic drives reaches the analog blocks before the release. The wrapper therefore runs the logic on a bench clock of 20 GHz that the deck supplies for 80 cycles from 0.2 ns, through the register writes, RESET with its control transfer, the 16 cycles of START and RELEASE. In RELEASE it passes one edge in four, so the 4 equal consecutive samples that decide the side are 200 ps apart and each sees a fresh decision of the early/late flop on transistors. Once rel rises, clk625 and pclk pass to the divider's output and the bus clock, each on a falling edge of its own clock while the bench clock is gated low, so neither sees a runt. With the flop reading one side throughout, the release comes 56 bench cycles after the clock starts, at 3.0 ns. The clock stops at 4.2 ns, just after the latest release that the bench accepts, because each of its corners is a breakpoint that cuts ngspice's time step. The RTL testbench of the wrapper checks the 16 cycles of START, the four samples 200 ps apart and the release within 5 ns. The product's own timing of RESET and START is judged by the logic bench and the RTL testbenches, not here.

The run stops 150 reference cycles after the planned release of 3.0 ns, 33 ns in all, with a 2 ps ceiling. The ss run, which starts lowest, is within 5 ps about 60 cycles after the release, but its vctrl still moves more than 1 mV over 50 cycles until about cycle 95, and the last 50 cycles must come after that (failure note on the lock run's stop). A release later than 4.0 ns fails the bench, because the flop then did not read one side. Until the release the dcc keeps trim at its preset, because it integrates only in the search and while the detector runs (see the receiver and dcc notes). The figures are taken from the waveforms by ``benches/lockmeas.py``. The locked figure is 1 when the per-cycle phase error stays within +/-5 ps over the last 50 cycles and vctrl, averaged per cycle, moves less than 1 mV over them. The window bits and the logic's own lock counter play no part in it. Two figures show the dcc at the end of the run: high_difference_ps is the mean high time of ph4 minus that of ph0 over the last 50 cycles, and trim_drift_mv is trim's mean over the last cycle minus that over the first of them.

The run uses a 2 ps ceiling, not the 1 ps step that the Benches section of the architecture gives for jitter, because a 3 ns run of the earlier lock deck took 1.7 times as long at 1 ps. dj_pp_ps is therefore taken from a 2 ps run. The reads keep the same ceiling, because at ff the product deck aborts at 3 and 4 ps (failure note on the step ceiling).

CPU time
~~~~~~~~

The lock run sets the bench's time: 33 ns of the whole DLL at the 2 ps ceiling, which sets nearly every time step (about 570 time points a nanosecond after the bench clock stops, 3.6 Newton iterations a point). Device evaluation takes nearly all of it, and a 0.6 ns piece of the first read spent 17.4 of its 20.0 s of analysis loading the matrix (build/exp/prof). The run cannot be shorter, because the ss run reads locked with its figures settled only from about 142 cycles after the release (failure note on the lock run's stop), and the ceiling cannot rise, because the product deck aborts at ff above 2 ps (failure note on the step ceiling).

The bench was cut against the CI run of 44e6e0b, which ran the previous bench on the same netlists:

.. list-table::
   :header-rows: 1

   * - Change
     - Work saved
     - Effect on the figures
   * - the reads' static controls (detector held, code 0, band and force) are tied to the rails, in place of 20 kit tie cells and 20 kit buffers with their extracted networks (160 of the read deck's 1077 transistors)
     - the five reads at tt took 261 s of CPU against 364 s (runs build/runs/c1_tt and build/runs/p0_tt)
     - the first read moved by 0.003 ps in delay, 0.002 ps in error, 0.006 ps in high-time difference and 0.01 mV at the dcc input (build/exp/prof)
   * - the bias solve and the dcc sweep run without ngspice's transient operating point, and the bias deck runs its ``.op`` once
     - a failed solve takes 2.4 s, not 35 s (two fail at tt, failure note on the bias solve), and one that converges 0.3 s, not 0.6 s
     - none, the solution is the same
   * - the bench clock stops at 4.2 ns, not 10.2 ns
     - 1178 of the lock run's 20757 time points at tt, since each corner of that clock was a breakpoint (765 time points a nanosecond while it ran, 568 after)
     - within the table below
   * - the straps, rst_n and pclk reach the logic's bridges without kit cells
     - 38 of the lock run's 1075 transistors
     - within the table below

Every figure of the bench on the same netlists (transistors) is given below three times: from the CI run of 44e6e0b, from the bench with the cuts above (runs build/runs/c1_tt, c1_ss, c1_ff and c1_47), and from the bench that also starts the receiver's coupling nodes below their settled levels by the first read's kick (runs build/runs/c2_tt, c2_ss, c2_ff and c2_47, failure note on the coupling nodes' kick). The CI run does not print where the dcc holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt at 47% duty
   * - locked
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 1 / 1 / 1
   * - lock time after the release (ns)
     - 5.078 / 5.078 / 5.078
     - 12.082 / 12.082 / 12.082
     - 3.675 / 3.675 / 3.875
     - 5.075 / 5.075 / 5.075
   * - static error (ps)
     - 1.342 / 1.344 / 1.319
     - 0.759 / 0.759 / 0.761
     - 0.869 / 0.870 / 0.859
     - 0.956 / 0.955 / 0.946
   * - dj, noiseless (ps pp)
     - 0.103 / 0.102 / 0.068
     - 0.242 / 0.241 / 0.278
     - 0.166 / 0.167 / 0.160
     - 0.136 / 0.139 / 0.117
   * - power (mW)
     - 1.0499 / 1.0499 / 1.0499
     - 0.8797 / 0.8798 / 0.8797
     - 1.3793 / 1.3793 / 1.3792
     - 1.0503 / 1.0503 / 1.0503
   * - order right
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 1 / 1 / 1
   * - tap error (ps)
     - 0.419 / 0.420 / 0.402
     - 0.315 / 0.317 / 0.308
     - 0.270 / 0.271 / 0.258
     - 0.334 / 0.333 / 0.327
   * - ph4 minus ph0 high time, last 50 cycles (ps)
     - 0.756 / 0.765 / 0.652
     - 0.635 / 0.648 / 0.562
     - 0.711 / 0.721 / 0.630
     - 0.828 / 0.819 / 0.781
   * - trim drift, last 50 cycles (mV)
     - -0.609 / -0.610 / -0.441
     - -0.446 / -0.468 / -0.272
     - -0.389 / -0.393 / -0.299
     - -0.747 / -0.749 / -0.658
   * - trim where the dcc holds, less trim at the end (mV)
     - not printed / -3.17 / -2.43
     - not printed / -1.96 / -1.49
     - not printed / -3.62 / -2.81
     - not printed / -3.75 / -3.48
   * - band
     - 2 / 2 / 2
     - 0 / 0 / 0
     - 4 / 4 / 4
     - 2 / 2 / 2
   * - preset vctrl (V)
     - 0.2089 / 0.2089 / 0.2080
     - 0.1000 / 0.1000 / 0.1000
     - 0.2408 / 0.2408 / 0.2401
     - 0.2091 / 0.2091 / 0.2084
   * - preset trim (V)
     - 0.3670 / 0.3670 / 0.3662
     - 0.3510 / 0.3511 / 0.3507
     - 0.3830 / 0.3830 / 0.3822
     - 0.4136 / 0.4136 / 0.4133
   * - preset error before the release (ps)
     - 42.60 / 42.61 / 42.50
     - 36.95 / 36.96 / 36.76
     - 44.10 / 44.10 / 43.98
     - 42.52 / 42.52 / 42.44
   * - reference cycles
     - 164 / 164 / 164
     - 164 / 164 / 164
     - 164 / 164 / 164
     - 164 / 164 / 164
   * - cpu_min
     - 24.25 / 21.38 / 20.24
     - 24.06 / 22.67 / 20.55
     - 24.81 / 21.81 / 20.65
     - 22.47 / 22.30 / 19.57

In the final runs the presets took 5.2, 5.9, 5.6 and 5.4 CPU minutes (tt, ss, ff, and tt at 47% duty) against 7.8 at tt with the previous bench (run build/runs/p0_tt, presets alone), and the lock run 15.0, 14.6, 15.0 and 14.1 minutes. The same lock runs, with the same 19580 time points at tt, took 16.3 to 16.6 minutes in the runs c1_*, made while the machine carried more load, so CPU time a time point varies by about a tenth with the load. The CI run does not print the lock run's own time, but 24.25 minutes less the previous presets' 7.8 leaves about 16.4 at tt for 20757 time points.

The bench, at 19.6 to 20.7 CPU minutes a corner, stays over the 15 that the architecture's Benches table allots to it, because the lock run alone takes 14 to 17. These cuts were measured and not made:

* A stop 110 cycles after the release, which would save about 8 ns of the run, reads locked = 0 at ss and dj 6.0 ps there (failure note on the lock run's stop).
* Reads on a deck without the detector, retimer, pump, filter and divider would drop 123 of the product's 845 transistors, about a tenth of a read. The detector and retimer load refd and fbd, which the early/late flop samples, and the divider loads ck, so the reads would no longer see the product's loads.
* The plan's 4 ps ceiling aborts at ff (failure note on the step ceiling).

Search and presets found
------------------------

From ``signoff sim`` of bench lock at each corner and of bench lock47 at tt on this revision (transistors, schematic netlists; run folders build/runs/rev_tt, fin_ss, rev_ff and fin47_tt). The detector error is the one that the deciding read measured at that read's trim. The dcc's zero is its filter inputs' difference at zero output current, and the high-time difference at the lock point is the one that the preset trim gives there by the reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt at 47% duty
   * - band chosen (1 when band 0 came from the window top)
     - 3, 0
     - 1, 0
     - 5, 0
     - 3, 0
   * - search level (V)
     - 0.3548
     - 0.3367
     - 0.3731
     - 0.3548
   * - trim of the deciding read (V)
     - 0.3681
     - 0.3524
     - 0.3829
     - 0.4154
   * - detector error read (ps)
     - -9.65
     - -9.76
     - -7.17
     - -9.61
   * - high-time difference there (ps)
     - 0.55
     - 0.34
     - 0.34
     - 0.56
   * - trim gain (ps/V)
     - 165.1
     - 201.5
     - 150.4
     - 170.5
   * - dcc's zero (mV)
     - 1.16
     - 1.25
     - 1.31
     - 0.70
   * - high-time difference at the lock point (ps)
     - 0.37
     - 0.36
     - 0.41
     - 0.22
   * - lock point vctrl, trim (V)
     - 0.3314, 0.3661
     - 0.2996, 0.3520
     - 0.3584, 0.3828
     - 0.3313, 0.4123
   * - preset vctrl (V)
     - 0.2178
     - 0.1000
     - 0.2493
     - 0.2179
   * - K_DL at the lock point (ns/V)
     - 0.404
     - 0.266
     - 0.466
     - 0.404
   * - reads
     - 5
     - 5
     - 5
     - 5

The early/late flop reads early only well ahead of zero detector error. At tt band 4 read -1.11 ps at trim 0.35 V and +1.15 ps at 0.38 V, both late, band 2 read -17.96 ps and band 3 -9.65 ps, both early. At ss band 2 read -1.23 ps and late, and band 1 -9.76 ps and early. At ff band 4 read early at both trims (-16.60 and -14.50 ps), band 6 +1.74 ps and late, and band 5 -7.17 ps and early. The chosen bands differ from the previous revision's (2, 0 from the window top, and 3), because the line's bias and loads changed. At ss band 1 reaches only +39.6 ps at 0.1 V, so the ss run starts at the preset floor. These reads were made before every tap was loaded alike; the sign-off run's bands, beside the model's, are in the section on the sign-off run.

Lock runs
---------

The runs of this revision (transistors, schematic netlists, 2 ps ceiling, release at 3.0 ns, stop 150 cycles after it) gave these figures. Every run locked with the order right.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt at 47% duty
   * - preset error before the release (ps)
     - 43.32
     - 38.57
     - 44.61
     - 43.24
   * - release (ns)
     - 2.983
     - 2.988
     - 2.980
     - 2.983
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - lock time after the release (ns)
     - 4.877
     - 11.681
     - 3.675
     - 4.874
   * - static error (ps)
     - 0.790
     - 0.206
     - 0.986
     - 0.947
   * - dj, noiseless run (ps pp)
     - 0.279
     - 0.212
     - 0.179
     - 0.087
   * - tap error (ps)
     - 0.635
     - 0.778
     - 0.525
     - 0.659
   * - power (mW)
     - 0.9432
     - 0.7913
     - 1.2426
     - 0.9430
   * - vctrl (V)
     - 0.3229
     - 0.2944
     - 0.3487
     - 0.3227
   * - ph4 minus ph0 high time, last 50 cycles (ps)
     - 0.709
     - 0.757
     - 0.786
     - 0.716
   * - trim drift over the last 50 cycles (mV)
     - -0.291
     - -0.336
     - -0.234
     - -0.367
   * - order_ok
     - 1
     - 1
     - 1
     - 1
   * - cpu_min
     - 23.65
     - 22.12
     - 24.74
     - 24.57

The previous revision's runs of the previous bench (CI run of commit ff33796, stop 160 cycles after the release) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt at 47% duty
   * - preset vctrl (V), error before the release (ps)
     - 0.2344, +43.30
     - 0.1234, +39.57
     - 0.2381, +44.95
     - 0.2339, +43.37
   * - lock time after the release (ns)
     - 3.67
     - 8.07
     - 3.07
     - 3.66
   * - static error (ps)
     - 1.451
     - 3.498
     - 0.116
     - 0.950
   * - dj, noiseless run (ps pp)
     - 0.127
     - 0.144
     - 0.159
     - 0.138
   * - tap error (ps)
     - 1.051
     - 0.602
     - 1.624
     - 1.200
   * - power (mW)
     - 0.863
     - 0.729
     - 1.074
     - 0.863
   * - cpu_min
     - 22.9
     - 23.4
     - 23.7
     - 23.1

The tap error is systematic, since the run is noiseless. At tt the previous bench's run of this revision (build/runs/base_tt) read a tap error of 0.699 ps, a static error of 0.504 ps and dj of 0.121 ps, with ph4 high 1.770 ps longer than ph0 and trim falling 1.008 mV over the last 50 cycles. The runs above start the receiver's coupling at its settled level and set trim where the dcc holds, so the dcc is far nearer its hold at the end of the run. It still moves trim by about 0.3 mV over the last 50 cycles, toward the 0.22 to 0.41 ps that the reads predict. In the tt run the phase error also rose by 0.13 ps over the last 50 cycles while vctrl fell 0.5 mV, which the previous bench's run did not show, and that drift is most of its dj of 0.279 ps. Its cause is not found. A row of 0.3 ps on the tap error at every corner is not met by these circuits. The static errors are untrimmed, and the run is noiseless, so dj_pp_ps is deterministic jitter and not random jitter.

Sign-off run
------------

The CI run of 954bd71 ran the lock bench at every corner and lock47 at tt on the same circuit as the CI run of 44e6e0b, on the cut lock bench (static controls tied to the rails in the reads, and the receiver's coupling nodes started lower by the lift that the first read measures), and the model bench beside it (transistors, schematic netlists; model rows from the model fitted to transistor block runs). The lock bench and the model choose the same band at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt at 47% duty
   * - band, lock bench (1 when band 0 came from the window top)
     - 2, 0
     - 0, 1
     - 4, 0
     - 2, 0
   * - band, model bench
     - 2
     - 0
     - 4
     -
   * - search level (V), lock / model
     - 0.3548 / 0.3548
     - 0.4721 / 0.3368
     - 0.3731 / 0.3731
     - 0.3548
   * - locked, order right
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - static error (ps)
     - 1.319
     - 0.761
     - 0.859
     - 0.946
   * - dj, noiseless (ps)
     - 0.068
     - 0.278
     - 0.160
     - 0.117
   * - tap error (ps)
     - 0.402
     - 0.308
     - 0.258
     - 0.327
   * - ph4 minus ph0 high time, last 50 cycles (ps)
     - 0.652
     - 0.562
     - 0.630
     - 0.781
   * - trim drift, last 50 cycles (mV)
     - -0.441
     - -0.272
     - -0.299
     - -0.658
   * - power (mW)
     - 1.0499
     - 0.8797
     - 1.3792
     - 1.0503
   * - cpu_min
     - 20.35
     - 21.47
     - 20.49
     - 20.73

Release with a distorted input clock
------------------------------------

The same bench runs with the input clock at 47% duty (bench lock47 at tt), the case in which the release side was once latched from the early/late flop's start-up state and the loop ran to 3T/2. It finds its own presets at that duty, so the trim at the lock point absorbs the input's duty error, and the receiver's coupling is settled on the 47% input. At 47% the first read at trim vdd/2 showed a high-time difference of -10.77 ps. The search chose band 3, as at 50%, and the run locked 4.9 ns after the release on ref's side with the order right. The dcc's hold at the lock point came out at 0.4123 V against 0.3661 V at 50% (column "tt at 47% duty" above). The run at 53% was not made.
