Order bench read the bias before it settled
===========================================

The product does not reach an operating point in ngspice (the receiver alone fails it, and an operating point run of the bench's deck spent 4 min 40 s in gmin and source stepping before it gave up), so every run of the order bench starts from set levels with ``uic``.
The devices' charges are not set from those levels, so the first time step kicks vbp from its set 0.37 V to about 0.9 V, and the bias then settles for about 2 ns to a level 20 mV from its own operating point on vbn.
Probes read between 0.9 and 1.3 ns found a lock point at which the main run, once settled, put ph0 18.6 ps early at tt.
Starting the starved rails at their idle levels, and starting the bias where the previous probe had left it, did not remove the kick.
Each probe now runs 2.5 ns and is read from 2.1 ns, and the main run's first clk625 period starts after 2.1 ns.
The offset still drifts by up to 2 ps over the main run at ss, so each period's offsets must lie within 3 ps of their targets.
