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

LOCK_RUN_SECTION
