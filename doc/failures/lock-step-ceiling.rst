Lock bench aborts above a 2 ps ceiling at ff
============================================

The plan's 4 ps ceiling was tried on the lock bench's first read (band 4 under force_mid, 2 ns, trim at vdd/2) to bring the bench toward its 15 CPU minutes. At tt it ran with ``rshunt=1e9 itl4=100`` in 642 time points and 3344 Newton iterations, against 1142 and 4556 at 2 ps, so it would save about a quarter of the CPU. It read the detector error 0.10 ps higher, the line delay 0.27 ps longer and the ph4 minus ph0 high-time difference 0.22 ps lower than the 2 ps read (build/exp/r4 against build/runs/base_tt, transistors). Without those options the same read aborted at 0.65 ns.

At ff every variant aborted with "Timestep too small" and the trouble at inp, after singular-matrix warnings at the switched nodes of band loads whose bits are off (xloaddummyp.x0, xline.xload4.x0). ngspice exited with code 0 each time. The variants and where they stopped (build/exp/ff4, transistors):

.. list-table::
   :header-rows: 1

   * - Variant
     - Aborted at (ps)
   * - 4 ps, ``rshunt=1e9 itl4=100``
     - 43.5
   * - 3 ps, the same options
     - 42.0
   * - 4 ps, the same options and ``cshunt=1e-17``
     - 43.5
   * - 4 ps, Sparse in place of KLU
     - 43.5
   * - 4 ps, inp and inn started at the source's first level, with the coupling capacitors' charge kept
     - 83.5
   * - 4 ps, breakpoints every 2 ps over the first 200 ps
     - 225
   * - 4 ps, 50 fF at inp and at inn
     - 167.5

The abort is therefore not a start-up effect and not the stiffness of the input's 50 ohm. The line bench met the same aborts (failure note on the product deck at 3 and 4 ps ceilings). The reads and the lock run keep the 2 ps ceiling, and the bench's CPU time was cut by running fewer cycles, saving fewer vectors and using the lock run's tolerances in the reads instead.
