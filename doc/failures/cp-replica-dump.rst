Idle current steered into the replica node
==========================================

Steering the idle current into the replica node made the up current follow the offset, so the net charge at +90 ps was twice the expected value in the tt sweep. The net dumped current moved the replica node and the amplifier corrected it through the up gate, which is shared with the main source. The dump node now has its own follower and capacitor, and the charge slope became linear in the tt sweep (bench pfdcp, transistors).
