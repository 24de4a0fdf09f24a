Decoupled line bias not taken in
================================

To hold vbn and vbp against the four stages' kicks, rbias was built with both legs at twice the current in twice the fins (N1 to N3 at 12 fins, N4 at 8, the resistors halved), which halves its output resistance, and with a 250-fin MOS capacitor at L = 168 nm on each net (nmos_slvt from vbn to vss, pmos_slvt from vbp to vdd, about 75 fF each). Every DC level stayed where it was.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - vbn peak to peak, before and after (mV)
     - 3.04, 0.71
     - 2.79, 0.68
     - 3.44, 0.78
   * - vbp peak to peak, before and after (mV)
     - 2.56, 0.56
     - 3.46, 0.86
     - 1.61, 0.36
   * - vbn pole, before and after (MHz)
     - 946, 423
     - 777, 372
     - 1046, 432
   * - lock run tap error, before and after (ps)
     - 0.42, 0.34
     -
     - 0.27, 0.19

The ripple comes from line deck runs, the poles from an .ac analysis of rbias with the stages held static, and the tap errors from lock runs at tt and ff (transistors, development runs build/bias_line_tt, bias_line_ss and bias_line_ff, build/dev/ac, build/bias_lock_tt and bias_lock_ff of the bias worktree, and build/t2_model_tt, t2_model_ss and t2_model_ff for the model's K_DL; the ss lock run was stopped before it ended). The line, lock and interpolator rows stayed met where they were run.

Cause
-----

Three things kept it out of the product. A CI run of the merged revision found that the order deck's transient operating point at ss failed ("timestep too small" at vctrl) once the band search moved vctrl to 0.2965 V, so the order rows at ss gave no value. The MOS capacitors leave a singular node that only gmin or source stepping resolves, and the order deck had been developed on the previous bias. The slower pole, two poles in series on vbn, also leaves the model bench's reads four periods after a vctrl step short of settling, so its fitted K_DL fell from 0.375 to 0.319 ns/V at tt (0.243 to 0.228 at ss, 0.397 to 0.330 at ff) while the lock bench's own reads gave 0.404 ns/V. And rbias drew 60.8 uA at the tt lock point, above its 60 uA budget.

Fix
---

Not yet made. The decoupling needs an operating point that every deck finds at every corner (for example capacitors that the decks start from the bias's own DC solve), model reads that wait out both bias poles or a fit with both poles, and a current within the budget. The bias stays as it was, and the ripple stays on the pending list.
