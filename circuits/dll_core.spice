* receiver, delay line, loop and detectors
.subckt dll_core inp inn band0 band1 band2 force_top force_mid rel lead_q dcc_hold clk625 ref vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 order0 order1 order2 order3 order4 order5 order6 order7
+ lead win_early win_late vdd vss

* receiver and duty correction
xrx inp inn trim ck ckb vdd vss rx
xdcc ph0 ph4 dcc_hold rel force_mid trim vdd vss dcc

* conditioning stage
* the receiver's edges are far sharper than a starved stage's, so a line stage fed by it
* runs fast and a detector comparing it with ph0 sees unequal slopes; ref is therefore
* taken after one more starved stage with its own band loads
xpre ck ckb ref refb vbn vbp vdd vss dstage
xloadref ref band0 band1 band2 vss bandload
xloadrefb refb band0 band1 band2 vss bandload

* line and bias
xline ref refb vbn vbp band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss dline
xbias vctrl vbn vbp vbcp vdd vss rbias

* detector buffers
* only ref and ph0 drive detectors; every other tap and refb carry a dummy copy
* so that the locked tap is loaded like the rest
xbufref ref refd vdd vss detbuf
xbuffb ph0 fbd vdd vss detbuf
xbuf1 ph1 dummy1 vdd vss detbuf
xbuf2 ph2 dummy2 vdd vss detbuf
xbuf3 ph3 dummy3 vdd vss detbuf
xbuf4 ph4 dummy4 vdd vss detbuf
xbuf5 ph5 dummy5 vdd vss detbuf
xbuf6 ph6 dummy6 vdd vss detbuf
xbuf7 ph7 dummy7 vdd vss detbuf
xbufrefb refb dummyb vdd vss detbuf
xbufdiv ckb dummyd vdd vss detbuf

* detector, release and pump
xpfd refd fbd en_ref en_fb up upb dn dnb vdd vss pfd
xretime refd fbd rel lead_q en_ref en_fb vdd vss retime
xcp up upb dn dnb vbcp force_top force_mid vctrl vdd vss cp
xfilter vctrl vdd vss cfilt

* order and window detection
xdetect refd fbd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk625 order0 order1 order2 order3 order4 order5 order6 order7
+ lead win_early win_late vbn vbp band0 band1 band2 vdd vss detect

* logic clock
xdiv ck clk625 vdd vss div8

* route loads
crouteref ref vss {1f*wire_scale}
crouterefb refb vss {1f*wire_scale}
crouteck ck vss {1f*wire_scale}
crouteckb ckb vss {1f*wire_scale}
croutevctrl vctrl vss {1f*wire_scale}
croutevbcp vbcp vss {1f*wire_scale}
croutetrim trim vss {1f*wire_scale}
croutedetref refd vss {1f*wire_scale}
croutedetfb fbd vss {1f*wire_scale}
cwireup up vss {0.15f*wire_scale}
cwireupb upb vss {0.15f*wire_scale}
cwiredn dn vss {0.15f*wire_scale}
cwirednb dnb vss {0.15f*wire_scale}
cwireenref en_ref vss {0.15f*wire_scale}
cwireenfb en_fb vss {0.15f*wire_scale}
cwire1 dummy1 vss {0.15f*wire_scale}
cwire2 dummy2 vss {0.15f*wire_scale}
cwire3 dummy3 vss {0.15f*wire_scale}
cwire4 dummy4 vss {0.15f*wire_scale}
cwire5 dummy5 vss {0.15f*wire_scale}
cwire6 dummy6 vss {0.15f*wire_scale}
cwire7 dummy7 vss {0.15f*wire_scale}
cwireb dummyb vss {0.15f*wire_scale}
cwired dummyd vss {0.15f*wire_scale}
.ends dll_core
