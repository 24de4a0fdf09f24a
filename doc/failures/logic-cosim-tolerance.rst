Kit cells stall the cosimulation deck
=====================================

The first ``signoff sim`` run of ``benches/cosim_smoke.sp`` at tt did not
finish in 10 minutes. With the default tolerances the operating point of the
kit's buffer and tie cells ends in NaN at tt, and each transient step needs
about twenty Newton iterations. The deck sets ``.options vntol=1e-5
abstol=1e-10``, after which the 37 ns run at tt takes under 3 minutes and
prints ``cosim_ok = 1``.
