* receiver, pre, line and bias with the product's own loads on every tap
.subckt loaded_line inp inn vctrl band0 band1 band2 sel_even0 sel_even1 sel_odd0 sel_odd1
+ w0 w1 w2 w3 w4 w5 w6 w7 clk625 sclk sclkb vdd vss

* receiver, dcc held at its centre trim, conditioning stage, line, bias and detector buffers: the product's front
xfront inp inn vctrl band0 band1 band2 vdd vss vss ck ckb trim ref refb refd fbd
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbn vbp vbcp vbnaux vbpaux vdd vss front

* samplers and window flops
xdetect refd fbd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk625 order0 order1 order2 order3 order4 order5 order6
+ order7 lead win_early win_late vbnaux vbpaux band0 band1 band2 vdd vss detect

* detector outputs into the logic's inputs
xlogic0 0 vdd order0 logic0 BUFx2_ASAP7_75t_R
xlogic1 0 vdd order1 logic1 BUFx2_ASAP7_75t_R
xlogic2 0 vdd order2 logic2 BUFx2_ASAP7_75t_R
xlogic3 0 vdd order3 logic3 BUFx2_ASAP7_75t_R
xlogic4 0 vdd order4 logic4 BUFx2_ASAP7_75t_R
xlogic5 0 vdd order5 logic5 BUFx2_ASAP7_75t_R
xlogic6 0 vdd order6 logic6 BUFx2_ASAP7_75t_R
xlogic7 0 vdd order7 logic7 BUFx2_ASAP7_75t_R
xlogiclead 0 vdd lead logiclead BUFx2_ASAP7_75t_R
xlogicearly 0 vdd win_early logicearly BUFx2_ASAP7_75t_R
xlogiclate 0 vdd win_late logiclate BUFx2_ASAP7_75t_R

* interpolator
xpi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel_even0 sel_even1 sel_odd0 sel_odd1 w0 w1 w2 w3 w4 w5 w6 w7
+ piout pioutb vdd vss pi

* interpolator dummy
* a selected pair loads its taps more than an idle one, so a second interpolator on the same code
* takes its inputs two taps on, and each quadrature tap carries exactly one selected pair at every code
xpidummy ph2 ph3 ph4 ph5 ph6 ph7 ph0 ph1 sel_even0 sel_even1 sel_odd0 sel_odd1 w0 w1 w2 w3 w4 w5 w6 w7
+ pidummy pidummyb vdd vss pi

* output buffers
xout0 ph0 out0 vdd vss obuf
xout1 ph1 out1 vdd vss obuf
xout2 ph2 out2 vdd vss obuf
xout3 ph3 out3 vdd vss obuf
xout4 ph4 out4 vdd vss obuf
xout5 ph5 out5 vdd vss obuf
xout6 ph6 out6 vdd vss obuf
xout7 ph7 out7 vdd vss obuf
xsclk piout sclk vdd vss obuf
xsclkb pioutb sclkb vdd vss obuf

* loads
cout0 out0 vss {10f*cap_scale}
cout1 out1 vss {10f*cap_scale}
cout2 out2 vss {10f*cap_scale}
cout3 out3 vss {10f*cap_scale}
cout4 out4 vss {10f*cap_scale}
cout5 out5 vss {10f*cap_scale}
cout6 out6 vss {10f*cap_scale}
cout7 out7 vss {10f*cap_scale}
croutevctrl vctrl vss {1f*wire_scale}
croutepi piout vss {1f*wire_scale}
croutepib pioutb vss {1f*wire_scale}
croutepidummy pidummy vss {1f*wire_scale}
croutepidummyb pidummyb vss {1f*wire_scale}
cwirelogic0 logic0 vss {0.15f*wire_scale}
cwirelogic1 logic1 vss {0.15f*wire_scale}
cwirelogic2 logic2 vss {0.15f*wire_scale}
cwirelogic3 logic3 vss {0.15f*wire_scale}
cwirelogic4 logic4 vss {0.15f*wire_scale}
cwirelogic5 logic5 vss {0.15f*wire_scale}
cwirelogic6 logic6 vss {0.15f*wire_scale}
cwirelogic7 logic7 vss {0.15f*wire_scale}
cwirelogiclead logiclead vss {0.15f*wire_scale}
cwirelogicearly logicearly vss {0.15f*wire_scale}
cwirelogiclate logiclate vss {0.15f*wire_scale}
.ends loaded_line
