Keepers outfought the starved drivers
=====================================

With the cross-coupled keepers returned to vdd and vss, the slowest band stopped switching at low vctrl: at vctrl = 0.2 V in band 7 the ph2 tap swung only from 3 mV to 0.34 V at 5 GHz, because the unstarved keepers held the outputs against the starved current.
The keepers now return to the stage's starved rails (the drains of the two starving devices), so they can never sink more than the drivers source.
The failure and the fix were both seen in exploratory transistor runs of the four-stage line at tt, before the line bench existed.
