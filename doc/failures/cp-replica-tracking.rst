Replica loop lag while vctrl ramps
==================================

With ``vctrl`` ramped from 0.30 V to 0.40 V in 4 ns and the inputs aligned, the net charge per cycle grew from 0.04 fC to 1.2 fC and was still growing 2 ns after the ramp. A 1 pF capacitor on the replica node made the replica draw its own charging current, which the shared up gate copied four times into the main source, and the amplifier slewed the gate by 0.13 V. The capacitor now sits on the up gate and the replica node has none, and the same ramp kept the net charge between 0.01 and 0.04 fC per cycle (development ramp deck of the pfdcp cells at tt, transistors).
