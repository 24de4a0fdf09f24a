* receiver, delay line, loop and detectors
.subckt dll_core inp inn band0 band1 band2 force_top force_mid rel lead_q dcc_hold clk625 ref vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 order0 order1 order2 order3 order4 order5 order6 order7
+ lead win_early win_late vdd vss

* receiver, duty correction, conditioning stage, line, bias and detector buffers
xfront inp inn vctrl band0 band1 band2 dcc_hold rel force_mid ck ckb trim ref refb refd fbd
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbn vbp vbcp vbnaux vbpaux vdd vss front

* detector, release and pump
xpfd refd fbd en_ref en_fb up upb dn dnb vdd vss pfd
xretime refd fbd rel lead_q en_ref en_fb vdd vss retime
xcp up upb dn dnb vbcp force_top force_mid vctrl vdd vss cp
xfilter vctrl vdd vss cfilt

* order and window detection
* the window delays take the stages' own bias copy, off the line's vbn and vbp
xdetect refd fbd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk625 order0 order1 order2 order3 order4 order5 order6 order7
+ lead win_early win_late vbnaux vbpaux band0 band1 band2 vdd vss detect

* logic clock
xdiv ck clk625 vdd vss div8

* route loads
croutevctrl vctrl vss {1f*wire_scale}
cwireup up vss {0.15f*wire_scale}
cwireupb upb vss {0.15f*wire_scale}
cwiredn dn vss {0.15f*wire_scale}
cwirednb dnb vss {0.15f*wire_scale}
cwireenref en_ref vss {0.15f*wire_scale}
cwireenfb en_fb vss {0.15f*wire_scale}
.ends dll_core
