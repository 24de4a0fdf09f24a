ss lock run not locked 135 cycles after the release
===================================================

To cut the lock bench's CPU time the run's stop was brought from 160 to 135 cycles after the release. On this revision the search at ss chooses band 1 at the force_mid level, and the run starts at the preset floor of 0.1 V, 38.8 ps long. That run read locked = 0 (run build/runs/new_ss, transistors). The phase error was within 5 ps from about cycle 58 after the release and 0.07 ps at the end, but the loop's tail has a time constant near 19 cycles at ss, and vctrl, averaged a cycle at a time, still rose 1.7 mV over the last 50 cycles, against 1 mV. The dcc was still moving trim (1.4 mV over those cycles), which by the bench's measured gains accounts for about 0.5 mV of the rise. vctrl moves less than 1 mV over 50 cycles only from about cycle 95, so the run now stops 150 cycles after the release.
