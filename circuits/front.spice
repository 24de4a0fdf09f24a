* clock input, duty correction, line, bias and the loads that every tap carries in the core
* benches instantiate this cell, so that they load the line as the product does
.subckt front inp inn vctrl band0 band1 band2 dcc_hold rel force_mid ck ckb trim ref refb refd fbd
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbn vbp vbcp vbnaux vbpaux vdd vss

* receiver, conditioning stage and ref's loads
xclkin inp inn trim vctrl band0 band1 band2 ck ckb ref refb refd vbnaux vbpaux vdd vss clkin

* duty correction
* the dcc's input inverters would load ph0 and ph4 alone, so it is fed through a detector buffer
* on each of them, and every other tap carries a dummy copy
xdcc dccin0 dccin4 dcc_hold rel force_mid trim vdd vss dcc
xdccbuf0 ph0 dccin0 vdd vss detbuf
xdccbuf1 ph1 dccdummy1 vdd vss detbuf
xdccbuf2 ph2 dccdummy2 vdd vss detbuf
xdccbuf3 ph3 dccdummy3 vdd vss detbuf
xdccbuf4 ph4 dccin4 vdd vss detbuf
xdccbuf5 ph5 dccdummy5 vdd vss detbuf
xdccbuf6 ph6 dccdummy6 vdd vss detbuf
xdccbuf7 ph7 dccdummy7 vdd vss detbuf

* line and bias
xline ref refb vbn vbp band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss dline
xbias vctrl vbn vbp vbcp vdd vss rbias

* dummy stage so that ph4 and ph0 see a next stage like the other taps
* a stage's input load grows through its inverters' gate-drain charge when its outputs switch early,
* so the dummy's outputs carry a fixed band capacitor and a tap's route in place of the loads on a tap
xdummy ph4 ph0 dummyp dummyn vbnaux vbpaux vdd vss dstage
xloaddummyp dummyp band0 band1 band2 vss bandload
xloaddummyn dummyn band0 band1 band2 vss bandload
xfixeddummyp dummyp vdd vdd vss vss bandload
xfixeddummyn dummyn vdd vdd vss vss bandload

* detector buffers
* only ph0 drives a detector; every other tap carries a dummy copy so that the locked tap is loaded like the rest
xbuffb ph0 fbd vdd vss detbuf
xbuf1 ph1 dummy1 vdd vss detbuf
xbuf2 ph2 dummy2 vdd vss detbuf
xbuf3 ph3 dummy3 vdd vss detbuf
xbuf4 ph4 dummy4 vdd vss detbuf
xbuf5 ph5 dummy5 vdd vss detbuf
xbuf6 ph6 dummy6 vdd vss detbuf
xbuf7 ph7 dummy7 vdd vss detbuf

* route loads
croutevbcp vbcp vss {1f*wire_scale}
croutetrim trim vss {1f*wire_scale}
croutedetfb fbd vss {1f*wire_scale}
croutedccin0 dccin0 vss {1f*wire_scale}
croutedccin4 dccin4 vss {1f*wire_scale}
cwire1 dummy1 vss {0.15f*wire_scale}
cwire2 dummy2 vss {0.15f*wire_scale}
cwire3 dummy3 vss {0.15f*wire_scale}
cwire4 dummy4 vss {0.15f*wire_scale}
cwire5 dummy5 vss {0.15f*wire_scale}
cwire6 dummy6 vss {0.15f*wire_scale}
cwire7 dummy7 vss {0.15f*wire_scale}
croutedummyp dummyp vss {2f*wire_scale}
croutedummyn dummyn vss {2f*wire_scale}
cwiredccdummy1 dccdummy1 vss {0.15f*wire_scale}
cwiredccdummy2 dccdummy2 vss {0.15f*wire_scale}
cwiredccdummy3 dccdummy3 vss {0.15f*wire_scale}
cwiredccdummy5 dccdummy5 vss {0.15f*wire_scale}
cwiredccdummy6 dccdummy6 vss {0.15f*wire_scale}
cwiredccdummy7 dccdummy7 vss {0.15f*wire_scale}
.ends front
