ss lock run not locked 135 cycles after the release
===================================================

To cut the lock bench's CPU time the run's stop was brought from 160 to 135 cycles after the release. On this revision the search at ss chooses band 1 at the force_mid level, and the run starts at the preset floor of 0.1 V, 38.8 ps long. That run read locked = 0 (run build/runs/new_ss, transistors). The phase error was within 5 ps from about cycle 58 after the release and 0.07 ps at the end, but the loop's tail has a time constant near 19 cycles at ss, and vctrl, averaged a cycle at a time, still rose 1.7 mV over the last 50 cycles, against 1 mV. The dcc was still moving trim (1.4 mV over those cycles), which by the bench's measured gains accounts for about 0.5 mV of the rise. vctrl moves less than 1 mV over 50 cycles only from about cycle 95, so the run now stops 150 cycles after the release.

The stop was tried again on the circuit of the CI run of 44e6e0b, where the search at ss takes band 0 from the window top and the run starts at the preset floor, 36.9 ps long. The run's waveforms (lock bench at ss, transistors) were cut at earlier stops and measured by the same script. The phase error was within 5 ps from 60 cycles after the release, but the run read locked = 0 for every stop before 142 cycles, because vctrl, averaged a cycle at a time, still rose more than 1 mV over the last 50 cycles. The loop leaves the floor slowly, since the line barely slows below 0.2 V (the error fell by 0.7 ps over the first 10 cycles), and its tail has a time constant near 12 cycles.

.. list-table::
   :header-rows: 1

   * - Stop after the release (cycles)
     - locked
     - static error (ps)
     - dj (ps)
     - tap error (ps)
   * - 110
     - 0
     - 1.877
     - 6.036
     - 0.618
   * - 130
     - 0
     - 0.940
     - 1.167
     - 0.365
   * - 142
     - 1
     - 0.798
     - 0.450
     - 0.327
   * - 145
     - 1
     - 0.780
     - 0.327
     - 0.322
   * - 150
     - 1
     - 0.759
     - 0.242
     - 0.315

A stop near 142 cycles would measure dj, the static error and the tap error less settled, so the stop stays at 150 cycles. At tt and ff, which lock within 26 cycles, a stop at 110 cycles still raised the static error by up to 0.03 ps and the tap error by up to 0.02 ps, because the dcc is still moving trim there.
