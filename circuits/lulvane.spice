* whole lane clocking: dll core, interpolator and output buffers
.subckt lulvane inp inn band0 band1 band2 force_top force_mid rel lead_q dcc_hold
+ sel_even0 sel_even1 sel_odd0 sel_odd1 w0 w1 w2 w3 w4 w5 w6 w7
+ clk625 ref vctrl out0 out1 out2 out3 out4 out5 out6 out7 sclk sclkb
+ order0 order1 order2 order3 order4 order5 order6 order7 lead win_early win_late vdd vss

xcore inp inn band0 band1 band2 force_top force_mid rel lead_q dcc_hold clk625 ref vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 order0 order1 order2 order3 order4 order5 order6 order7
+ lead win_early win_late vdd vss dll_core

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

* route loads
croutepi piout vss {1f*wire_scale}
croutepib pioutb vss {1f*wire_scale}
croutepidummy pidummy vss {1f*wire_scale}
croutepidummyb pidummyb vss {1f*wire_scale}
.ends lulvane
