Loop design
===========

The loop is first order. Each reference cycle the pump moves vctrl by I_cp times the phase error over C_f, and the line answers with K_DL times that change, so the error shrinks by the factor (1 - a) a cycle with a = K_DL I_cp / C_f. The pump current is mirrored from the replica bias, so it follows the starving current and not the band's load. K_DL at the lock point is measured by the lock bench itself at every corner (preset_kdl_ns_per_v in the table below), from the preset reads around the lock point.

Lock bench
----------

The lock bench (``benches/lock.py``) is a command bench. At whatever corner it runs, it first finds its presets by short transistor runs of the product deck, then runs the whole DLL from those presets until vctrl has settled. Both kinds of run contain the same top level ``lulvane`` (receiver, duty correction, conditioning stage, line and bias, detector buffers, detector, retimer, pump and filter, order and window flops, divider, interpolator and the ten output buffers into 10 fF each). The forwarded clock is a differential pulse of 200 mV peak with 30 ps edges from 50 ohm on each side, at a common mode of 0.375 V. Nothing is chosen from the supply voltage or the corner's name.

Preset reads
~~~~~~~~~~~~

In a read, the logic's outputs come from kit tie cells through kit buffers, so the detector is held, no force is applied, the interpolator code is 0 and the band bits are those of the read. vctrl and the receiver's trim are held by the bench's sources. A read runs 10 cycles with a 2 ps ceiling and is measured over the last 4. It gives three numbers:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - line delay D
     - each falling edge of ref followed through ph1 to ph4 falling, then ph0's rise beside it, minus the ref fall; this holds up to two periods, so a band past one period reads late
   * - detector error
     - ph0's rise minus the ref rise that follows the same ref fall, as the detector pairs them
   * - high-time difference
     - mean high time of ph4 minus that of ph0, both at vdd/2

The band follows the sequencer's rule. Three successive-approximation reads at mid-window (vctrl = vdd/2, trim = vdd/2) find the slowest band that reads early (D < T/2). If that leaves band 0, band 0 is read at mid-window and, when it reads late there, at the window top (vdd - 0.2 V). A band 0 that reads late at the top ends the bench with CAL_FAIL.

In the chosen band the bench then finds the lock point, where the detector error is 0, together with the trim at which ph4 and ph0 are high for equal times. That trim is the dcc's balance, because the dcc settles within 0.12 ps of equal high times (rx bench), and it is taken at the lock point because that is where the dcc holds it once the loop has settled. A read 0.05 V away in vctrl gives the delay slope, a secant read lands near the lock point, and a third read there with the trim 0.02 V higher gives the trim's effect. The trim is probed only near the lock point, because far from it the slow line distorts the duty by tens of picoseconds. Planes are then fitted through the last three reads in vctrl and trim, and their crossing is read next, until the error is within 3 ps and the high-time difference within 0.3 ps. A step is limited to 0.05 V of vctrl and 0.1 V of trim, and the bench fails after three rounds. Finally vctrl is lowered in steps of at most 0.05 V, with the trim held, until the error is 40 ps within 5 ps, so the line starts 40 ps too long and the release goes to ref first.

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
   * - nodes of the receiver, the replica bias and the pump
     - an operating point of those three blocks alone, solved by the bench at the run's vctrl and trim with each clock input at its own mean level for the run's duty; the input nodes start there too, so the coupling capacitors carry the charge of the mean input
   * - channel nodes of the band capacitors (line, conditioning stage and window delays)
     - 0 V for a bit that is on, vdd/2 (a tap's mean level) for a bit that is off
   * - the dcc's averaging filters
     - vdd/2, their level at balance
   * - vctrl and trim in the first nanosecond
     - held at their presets by bench switches, because under ``uic`` the MOS capacitors of the filter and the dcc start with their inner nodes at 0 V and would kick vctrl by about 0.18 V in the first step
   * - the divider's nine dynamic nodes
     - 0 V, one of the start states from which the div8 bench shows it dividing by 8

Every other node starts at 0 V and settles within the first cycles, long before the release.

Lock run
~~~~~~~~

The logic is the bench-side wrapper ``lock_logic`` (``benches/lock_logic.sv``, built by ``make rtl``) cosimulated in Icarus through d_cosim. It contains the product top ``lulvane_logic`` and a bus master that writes BAND, PI and CTRL from its straps after reset. The straps come from kit tie cells: enable, auto_band off, auto_restart on, start_preset on, the band found by the reads and code 0. rst_n rises at 0.4 ns. pclk runs at 800 MHz from its own source, asynchronous to clk625, and reaches the logic through 100 ohm and a kit buffer, as do the detector bits. Every logic output reaches the analog blocks through a kit buffer. With the start_preset strap the wrapper holds force_top, force_mid, dcc_hold and rel low until the product has left RESET. This is bench behaviour, standing for presets loaded before the run, and it keeps the preset vctrl and trim through the register writes.

Under start_preset nothing that the logic drives reaches the analog blocks before RELEASE: force, release and hold stay low and the band is the strapped one. The wrapper therefore runs the logic's first steps on a bench clock of 10 GHz that the deck supplies from 0.5 ns: the register writes, RESET with its control transfer, and the first 12 of START's 16 cycles, about 36 cycles of that clock in all. It then hands clk625 and pclk to the divider's output and the bus clock, each on a falling edge of its own clock while the bench clock is stopped, so neither sees a runt. The last 4 cycles of START and the whole of RELEASE run on the divider's clk625, and the detector is released on the side that the early/late flop has shown in 4 equal consecutive samples of it. Before this the run spent its first 64 ns in the writes, the transfers and START while the analog blocks only held their presets, two thirds of its CPU time. The product's own timing of RESET and START is judged by the logic bench and the RTL testbenches, not here.

The run lasts 47 ns with a 2 ps ceiling, and the release comes about 17 ns into it. Until the release the dcc keeps trim at its preset, because it integrates only in the search and while the detector runs (see the receiver and dcc notes), so the line's distorted duty at the preset does not move it. The figures are taken from the waveforms by ``benches/lockmeas.py``. The locked figure is 1 when the per-cycle phase error stays within +/-5 ps over the last 50 cycles and vctrl, averaged per cycle, moves less than 1 mV over them. The window bits and the logic's own lock counter play no part in it.

The run uses a 2 ps ceiling, not the 1 ps step that the Benches section of the architecture gives for jitter, because a 3 ns run of the earlier lock deck took 1.7 times as long at 1 ps (105 s against 61 s). dj_pp_ps is therefore taken from a 2 ps run.

CPU time
~~~~~~~~

A nanosecond of the whole deck takes about 30 s of CPU at a 2 ps ceiling (a 1 ns run at tt with KLU: 593 time points, 3.6 Newton iterations each, 11 ms to load the matrix once), and the step stays at the ceiling for most of the run (568 time points a nanosecond over the whole of a 100 ns run at tt). A read costs about 1 min and a corner needs 9 or 10 reads. With the release at 64 ns, a corner took 55 to 59 CPU minutes. With the logic brought to the end of START on the bench clock, the runs of the table below took 34 to 35 CPU minutes each, 10 of them in the reads, on a machine that ran eight other simulations beside them. Those runs lasted 55 ns. Cut at 45, 47 and 50 ns, the same waveforms give every figure within 0.04 ps of the full run and locked = 1 (lockmeas on the truncated waveforms), so the bench now stops at 47 ns, which saves about 4 CPU minutes a corner.

Presets found
-------------

The reads below come from ``signoff sim`` of the lock bench with a private configuration, transistors, outside CI. At tt and ff the search's first version did not converge (its first trim step was taken far from the lock point, where the line distorts the duty). The tt row comes from the search described above (9 reads) before its preset steps were limited to 0.05 V, the ss row from the first version, which converged there (10 reads), and the ff row from the first version's last lock-point read before its preset step failed; the rerun at ff had not finished.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Lock point (vctrl, trim)
     - Error and high-time difference there
     - Preset vctrl
     - Preset error
   * - tt
     - 2 (band 3 reads 100.7 ps at mid-window)
     - 0.3441 V, 0.3652 V
     - +0.16 ps, 0.00 ps
     - 0.2679 V
     - +42.7 ps
   * - ss
     - 0 at mid-window (band 1 reads 103.8 ps)
     - 0.3217 V, 0.3490 V
     - -0.44 ps, -0.08 ps
     - 0.2311 V
     - +40.3 ps
   * - ff
     - 5 (band 6 reads 107.1 ps at mid-window)
     - 0.4017 V, 0.3837 V
     - -2.7 ps, +0.05 ps
     - not reached (the read at 0.212 V found no ph0 edges)
     - not reached

Near the lock point K_DL is about 0.36 ns/V at tt (band 2, line delay at 0.3438 V and 0.350 V) and 0.33 ns/V at ss (band 0, at 0.3208 V and 0.3270 V). At the ss preset the line's slow edges leave ph4 high 8.5 ps shorter than ph0, against -0.08 ps at the lock point, so the dcc sees a large error for the few nanoseconds that the loop needs to leave the preset.

Lock runs
---------

The lock runs below come from ``signoff sim`` of bench lock at each corner and of bench lock47 at tt (transistors, schematic netlists, 55 ns at a 2 ps ceiling, run folders build/s4/lock_tt, lock_ss, lock_ff and lock47_tt). The committed bench stops at 47 ns, and the figures of the README's table come from CI's own run of it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt at 47% duty
   * - preset band, preset vctrl, preset error printed
     - 2, 0.2684 V, +42.6 ps
     - 0, 0.2320 V, +39.9 ps
     - 5, 0.3088 V, +40.2 ps
     - 2, 0.2683 V, +42.7 ps
   * - lock point found by the reads (vctrl, trim)
     - 0.3441 V, 0.3652 V
     - 0.3202 V, 0.3491 V
     - 0.3932 V, 0.3832 V
     - 0.3445 V, 0.4125 V
   * - release
     - 17.35 ns
     - 17.39 ns
     - 17.32 ns
     - 16.75 ns
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - lock_time_ns (from the release)
     - 2.90
     - 3.47
     - 2.32
     - 2.90
   * - static_error_ps
     - 1.25
     - 3.52
     - 0.49
     - 1.02
   * - dj_pp_ps
     - 0.10
     - 0.12
     - 0.25
     - 0.10
   * - power_mw
     - 0.863
     - 0.729
     - 1.181
     - 0.862
   * - order_ok
     - 1
     - 1
     - 1
     - 1
   * - vctrl_v
     - 0.3326
     - 0.3022
     - 0.3895
     - 0.3320
   * - tap_error_ps
     - 0.97
     - 0.66
     - 1.22
     - 1.03
   * - CPU
     - 33.8 min
     - 33.8 min
     - 35.4 min
     - 34.6 min

Every run locked within 3.5 ns of the release, with the release on ref's side and the order right. Static error, dj and tap error agree within 0.02 ps, power within 0.001 mW and the lock time within 0.2 ns with the 100 ns runs of the previous revision, whose release came at 64 ns (run folders build/s3/tt, ss, ff and tt47), so running the logic's start on the bench clock leaves the judged figures where they were. vctrl, averaged a cycle at a time, settles 11.5 mV (tt), 18.0 mV (ss) and 3.7 mV (ff) below the read's lock point, which agrees with the static errors, because the reads hold the detector and the pump idle while the closed loop runs them. With the dcc stopped before the release, trim moved by at most 0.8 mV over the 38 ns after it (at ss). Earlier runs, with the dcc still running through START, read locked = 0 at every corner: vctrl followed trim by 1.1 to 2.6 mV over the last 50 cycles (see the failure note on the dcc's wind-up). The static errors are untrimmed, and the run is noiseless, so dj_pp_ps is deterministic jitter and not random jitter.

Release with a distorted input clock
------------------------------------

The same bench runs with the input clock at 47% duty (bench lock47 at tt), the case in which the release side was latched from the early/late flop's start-up state and the loop ran to 3T/2. It finds its own presets at that duty, so the trim at the lock point absorbs the input's duty error. It locked, released on ref's side with the order right (column "tt at 47% duty" above). An earlier run read locked = 0 because its reads started the receiver's coupling capacitors at the charge of a 50% input: the reads, 2 ns long, then saw a crossing point that the closed loop leaves within about 8 ns, and the dcc walked trim by 9 mV after the release (see the failure note on the read's input coupling). The run at 53% was not made.
