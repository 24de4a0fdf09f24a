* order samplers, early/late flop and lock-window flops
.subckt detect ref fb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk625 order0 order1 order2 order3 order4 order5 order6 order7
+ lead win_early win_late vbn vbp band0 band1 band2 vdd vss

* order samplers
xorder0 ph2 ph0 order0 vdd vss osamp
xorder1 ph3 ph1 order1 vdd vss osamp
xorder2 ph4 ph2 order2 vdd vss osamp
xorder3 ph5 ph3 order3 vdd vss osamp
xorder4 ph6 ph4 order4 vdd vss osamp
xorder5 ph7 ph5 order5 vdd vss osamp
xorder6 ph0 ph6 order6 vdd vss osamp
xorder7 ph1 ph7 order7 vdd vss osamp

* early/late
* the dummy is the lead flop with its pins swapped, so ref and fb each carry one flop clock and one flop data pin
xlead fb ref lead vdd vss osamp
xleaddummy ref fb lag vdd vss osamp

* window
* the late flop samples ref delayed by delta on the fb edge, the mirror of the early flop,
* so the flop's own sampling offset widens both sides of the window alike instead of shifting it
xdelayref ref refdelayed vbn vbp band0 band1 band2 vdd vss wdelay
xdelayfb fb fbdelayed vbn vbp band0 band1 band2 vdd vss wdelay
xearly fbdelayed ref early vdd vss osamp
xlate refdelayed fb late vdd vss osamp
xholdearly early clk625 win_early vdd vss whold
xholdlate late clk625 win_late vdd vss whold

* routes
crefdelayed refdelayed vss {1f*wire_scale}
cfbdelayed fbdelayed vss {1f*wire_scale}
cearly early vss {1f*wire_scale}
clate late vss {1f*wire_scale}
cwirelag lag vss {0.15f*wire_scale}
.ends
