dcc winds up during acquisition
===============================

The lock runs at tt, ss and ff (``signoff sim`` of bench lock, transistors, 100 ns) settled in phase but read locked = 0, because vctrl still moved 1.08 mV (tt) and 2.61 mV (ss) over the last 50 cycles. vctrl followed trim. Before the release the line sits at its preset, 40 ps long, and there ph4 is high 6.4 ps less than ph0 at tt because the starved stages' rise and fall delays differ far from the lock point. The dcc integrated that difference for the 64 ns of configuration, START and RELEASE, so after the release it had to walk trim back with its 38 to 53 ns time constant. The product does the same after every forced start, where the line waits at minimum delay.

Fix: the dcc integrates only while the detector is released (``rel``) or the search holds the line at mid-window (``force_mid``), both taken into the cell. N32 and N36 in series with the tail switch stop the transconductor otherwise, and N35 shorts the averaging filters. The logic counts the dcc's settling time only over those cycles, and the model's dcc keeps its trim in the other states. A first version ran the dcc on ``rel`` alone; the logic bench's case of a 52% input with one forced time-out then locked at 2.07 us, over 2 us, because the settling time could no longer pass during the search, and running the dcc in the search brought it back to 1.76 us.

The second version first named the new input ``mid``, which is also the name of the hold divider's midpoint inside the cell, so hold tied trim to the logic's force_mid at 0 V (``dcc_hold_error_mv`` -350 mV in the rx bench at tt). No row judged that figure, so the bench passed. The input is now ``search``, and the rows dcc_hold and dcc_release_step judge the hold level and the step at release.
