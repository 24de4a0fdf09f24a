Pump replica too slow for a lock run
====================================

With 1 pF on the up-source gate, the replica amplifier (10 uA tail) took about 30 ns to follow a change of vctrl, so the pump's up current stayed wrong during acquisition. In the loop run with the pump on transistors (``loop_swap.sp`` step 3, tt) the phase error was still creeping through zero at 25 ns with vctrl moving 0.2 mV a nanosecond, which fails the 1 mV settling test of the lock figure. The capacitor is now 200 fF. The same run then settles within about 15 ns with a monotonic error and no ringing, and 100 fF behaved alike.
