Pump charge sharing and offset
==============================

The first pump switched at the drains of its sources and gave a net charge that crossed zero at -4.6 ps of offset, with an up slope of 49 uA against 38 uA down in the tt sweep. The source drains swung to the rails between pulses and shared their charge with vctrl, and the up gate was kicked through the drain capacitance. Switching at the sources instead left slow tails and a zero crossing at -5.2 ps. The pump now steers the idle current into a dump node held at vctrl by a follower, with a decoupling capacitor on the up gate, and the tt sweep crossed zero at -3.3 ps with equal slopes (bench pfdcp, transistors).
