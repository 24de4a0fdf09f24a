Line bench aborted on ideal band sources
========================================

After the conditioning stage was added in front of the line, the line bench at tt aborted one transient with "timestep too small" and the trouble node was the ideal voltage source on a band line. Each band line carries the source and drain of a band capacitor on every stage output, so every tap edge kicks charge into it. The bench now drives each band bit through 100 ohm, about the output resistance of the kit buffer that drives it in the product, and the same was done in the order and interpolator benches. The line bench then ran at tt, ss and ff in the whole sign-off run.
