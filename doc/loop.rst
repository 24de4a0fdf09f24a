Loop design
===========

The loop is first order. Each reference cycle the pump moves vctrl by I_cp times the phase error over C_f, and the line answers with K_DL times that change, so the error shrinks by the factor (1 - a) a cycle with a = K_DL I_cp / C_f. The pump current is mirrored from the replica bias (I_cp is four times the current of the vbcp diode), so it follows the starving current and not the band's load.

Design values at tt
-------------------

The values below were set from the line bench, not from hand estimates.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - lock band and vctrl at D = 100 ps
     - band 1, 0.3425 V
     - line bench at tt (``signoff sim signoff/lulvane.toml line --corner tt``), transistors
   * - K_DL at 100 ps
     - 0.339 ns/V
     - same run
   * - pump reference (vbcp diode) at that point
     - 10.27 uA
     - same run
   * - I_cp
     - 41 uA (four times the reference)
     - pump mirror ratio; the pfdcp bench measured 39 uA from a 10 uA reference at tt
   * - C_f
     - 100 fF
     - ``cfilt``, plus about 1 fF of route load
   * - a
     - 0.139
     - computed from the three rows above
   * - bandwidth
     - about 110 MHz (a f_ref / 2 pi)
     - computed, inside the specification's 40 to 250 MHz

Lock run at tt
--------------

The lock bench (``benches/lock.sp``) runs the whole DLL on transistors with the logic cosimulated in Icarus: receiver, duty correction, conditioning stage, line and bias, detector buffers, detector and release retimer, pump and filter, order and window flops, divider, interpolator and the ten output buffers into 10 fF each. Band 1 and code 0 come from kit tie cells, and the start_preset strap skips the forced start. vctrl is preset to 0.25 V, which leaves ph0 55 ps late, so the release goes to the ref side. The run lasts 36 ns at a 1 ps maximum step and took 17.9 min of CPU on one thread (``signoff sim`` of the lock bench at tt, outside CI).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - locked
     - 1
   * - lock_time_ns (release to the last entry into +/-5 ps)
     - 4.5
   * - static_error_ps
     - 2.69 (ph0 early)
   * - dj_pp_ps (noiseless run, so deterministic)
     - 0.26
   * - power_mw
     - 0.84
   * - order_ok
     - 1
   * - vctrl_v
     - 0.389
   * - tap_error_ps
     - 0.28

The error falls from 55 ps to 5 ps in about 22 cycles. The first cycles after the release are slew limited, because the pump current is set by the starving current and is low at 0.25 V, and the later cycles shrink by about 0.85 a cycle. The lock point lies at 0.389 V, 45 mV above the line bench's 100 ps point, because in the loop the line is also loaded by the detector buffers, the dcc inputs and the real samplers and interpolator. The figure ``doc/plots/lock_tt.png`` was drawn from this run by ``scripts/plot_lock.py``.

The static error comes from the detector and its buffers. The pfdcp bench puts the zero-charge point of the detector and pump 2.6 ps from zero at tt, and the run settles with ph0 2.7 ps early. The window bits and the lock counter of the logic are not in this figure: the locked figure is taken from the waveforms by ``benches/lockmeas.py``.
