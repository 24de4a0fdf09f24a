Trim preset away from where the dcc holds in lock
=================================================

On this revision the lock run at tt from the previous bench (run build/runs/base_tt, transistors) ended with ph4 high 1.77 ps longer than ph0 over the last 50 cycles, and trim fell 1.01 mV over them, about 0.1 mV a nanosecond. The bench had set trim where its reads put the high-time difference at zero at the lock point (0.3731 V). The dcc, whose time constant is near 100 ns, was still pulling trim down at the end of the 35 ns run, so the taps were read with an unsettled duty.

A read held at that lock point (band 3, vctrl 0.325 V, trim 0.3731 V) read +0.05 ps over its measured cycles, as the bench's reads had, and +1.23 ps when run on to 7 ns, still rising (build/exp/rel, transistors). Releasing the detector in the read changed the first figure by 0.001 ps, so the pump's kicks were not the cause. The reads started the receiver's coupling nodes (gp and gn) at their DC solve with each input at its mean. Under the switching input their means settle 7 and 11 mV lower, 4.1 to 4.3 mV apart, with a time constant near 6 ns (the receiver alone for 40 ns, build/exp/rxs), which moves the receiver's duty by about 1.7 ps. A read of 8 cycles cannot wait for that.

Every bias solve now moves gp and gn by the shift that a 40 ns run of the receiver alone gives them, solved again wherever trim has moved more than 20 mV, and the lock run starts from the same state. The same read then gave +1.56 ps over its measured cycles and +1.80 ps at 4.6 ns, so about 0.25 ps of slow settling remains in a read.

The preset also no longer aims at equal high times. The dcc holds where its own output current is zero, and a DC sweep of the dcc puts that at 1.1 mV of its filter inputs' difference, about 0.33 ps of high-time difference. The reads measure the means of the dcc's inverter outputs, and the preset trim is where their difference at the lock point equals that zero.

Over the last 50 cycles of the lock runs (transistors):

.. list-table::
   :header-rows: 1

   * - Run
     - ph4 minus ph0 high time (ps)
     - trim drift (mV)
     - tap error (ps)
   * - tt, previous bench (build/runs/base_tt)
     - 1.770
     - -1.008
     - 0.699
   * - tt, this bench (build/runs/rev_tt)
     - 0.709
     - -0.291
     - 0.635
   * - ss, dcc's zero without the receiver's settling, stop at 135 cycles (build/runs/new_ss)
     - 2.100
     - -1.409
     - 0.948
   * - ss, this bench (build/runs/fin_ss)
     - 0.757
     - -0.336
     - 0.778
   * - ff, this bench (build/runs/rev_ff)
     - 0.786
     - -0.234
     - 0.525

The reads predict 0.36 to 0.41 ps at the lock point at 50% duty, so about 0.35 to 0.4 ps still separates a read from the lock run, of which about 0.25 ps is the slow settling that remains in a read. The rest has not been traced.
