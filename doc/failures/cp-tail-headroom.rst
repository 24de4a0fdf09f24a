Pump amplifier tails out of saturation
======================================

With the pump's reference taken from rbias, the replica amplifier's tail sat at 1 to 116 mV and the follower's tail at 2 to 113 mV over vctrl = 0.2 V to 0.5 V at tt, both below their Vdsat of about 0.11 V at every level (DC operating points of the pump with rbias, transistors). The nmos_rvt and nmos_lvt input pairs needed 0.2 V to 0.35 V of gate-source voltage, so at the bottom of the window the tail node was pulled almost to ground. A pair with its gates at 0.2 V has room for a saturated tail only if its input devices run deep in weak inversion. Both pairs are now wide nmos_slvt devices at minimum length (64 fins in the amplifier, 128 in the follower), and the tails are 1 and 4 fins on vbcp. The least tail headroom over the window is now 17 mV at tt, 36 mV at ss and 13 mV at ff (bench pfdcp, transistors).
