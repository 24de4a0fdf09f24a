Resistive trim input defeated the integrator
============================================

The first divider fed the inp gate bias from trim directly, which loaded trim with about 3 MΩ to the receiver's common-mode node.
Against the dcc's measured gain of 20 nA per ps of high-time difference (rx bench at ff), that load leaves about 1.7 ps of high-time difference between ph4 and ph0 for each 0.1 V of trim, against 0.3 ps allowed.
A source follower (with a matched follower on the reference side) now drives the divider, so trim sees only a gate. This was found by calculation from the bench figures, not by a closed-loop run.
