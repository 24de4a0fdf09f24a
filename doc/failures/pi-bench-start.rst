interpolator testbench start-up error
=====================================

A sweep at tt gave an INL of 3.0 LSB, although every code after the first segment lay within 0.55 LSB of the ideal line. The error decayed over the first eight codes, because the testbench started from an operating point with every tap low, which put no current in the pairs and charged the coupling capacitors of the output converters to the wrong level. The taps now start with ph0 to ph3 high, the first code is held for 16 periods, and code 0 is taken from the sweep itself after the wrap.
