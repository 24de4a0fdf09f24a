* receiver, conditioning stage and ref's loads
.subckt clkin inp inn trim vctrl band0 band1 band2 ck ckb ref refb refd vbnaux vbpaux vdd vss

* receiver
xrx inp inn trim ck ckb vdd vss rx

* bias of the stages off the line
* pre, the dummy stage and the window delays switch in the ph0 and ph4 slots only, so they
* take their own copy of the bias to keep their kicks off the line's vbn and vbp
xbiasaux vctrl vbnaux vbpaux vbcpaux vdd vss rbias

* conditioning stage
* the receiver's edges are far sharper than a starved stage's, so a line stage fed by it
* runs fast and a detector comparing it with ph0 sees unequal slopes; ref is therefore
* taken after one more starved stage with its own band loads
xpre ck ckb ref refb vbnaux vbpaux vdd vss dstage
xloadref ref band0 band1 band2 vss bandload
xloadrefb refb band0 band1 band2 vss bandload

* tap loads on ref and refb
* ref and refb carry a tap's output buffer and sampler pins, and a band-0 capacitor switched
* on in place of the interpolator's input pair, so that their detector buffers see a tap's edges
xobufref ref obufref vdd vss obuf
xobufrefb refb obufrefb vdd vss obuf
xsampref refb ref sampref vdd vss osamp
xsamprefb ref refb samprefb vdd vss osamp
xpiref ref vdd vss vss vss bandload
xpirefb refb vdd vss vss vss bandload

* detector buffers
* refb and ckb carry a dummy copy, so that each pair is loaded alike
xbufref ref refd vdd vss detbuf
xbufrefb refb dummyb vdd vss detbuf
xbufdiv ckb dummyd vdd vss detbuf

* dummies of the dcc's buffers, which every tap carries
xdccbufref ref dccdummyref vdd vss detbuf
xdccbufrefb refb dccdummyrefb vdd vss detbuf

* route loads
crouteref ref vss {2f*wire_scale}
crouterefb refb vss {2f*wire_scale}
crouteck ck vss {1f*wire_scale}
crouteckb ckb vss {1f*wire_scale}
croutevbnaux vbnaux vss {1f*wire_scale}
croutevbpaux vbpaux vss {1f*wire_scale}
croutevbcpaux vbcpaux vss {0.15f*wire_scale}
croutedetref refd vss {1f*wire_scale}
cwireb dummyb vss {0.15f*wire_scale}
cwired dummyd vss {0.15f*wire_scale}
cwiredccref dccdummyref vss {0.15f*wire_scale}
cwiredccrefb dccdummyrefb vss {0.15f*wire_scale}
cwireobufref obufref vss {0.15f*wire_scale}
cwireobufrefb obufrefb vss {0.15f*wire_scale}
croutesampref sampref vss {1f*wire_scale}
croutesamprefb samprefb vss {1f*wire_scale}
.ends clkin
