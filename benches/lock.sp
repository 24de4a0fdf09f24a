lulvane lock run from preset codes

* presets for each corner: band, a vctrl that leaves the line 40 to 60 ps long, and the
* dcc trim near its balance, because the dcc needs microseconds to settle from vdd/2
.param preset_vctrl = {vdd > 0.72 ? 0.27 : (vdd < 0.68 ? 0.26 : 0.25)}
.param trim_balance = {vdd/2+0.012}
.param period = 200p

.include circuits/dline.spice
.include circuits/detect.spice
.include circuits/dll_core.spice
.include circuits/lulvane.spice

* supplies: the ip alone on vdd, kit cells and bridges on vddl
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* forwarded clock, 200 mV peak differential, 30 ps edges, 50 ohm source
.param vcm = 0.375 swing = 0.1 ramp = 37.5p
vinp inpsource 0 pulse({vcm-swing} {vcm+swing} 0 {ramp} {ramp} {period/2-ramp} {period})
vinn innsource 0 pulse({vcm+swing} {vcm-swing} 0 {ramp} {ramp} {period/2-ramp} {period})
rinp inpsource inp 50
rinn innsource inn 50

xdut inp inn band0 band1 band2 force_top rel lead_q dcc_hold
+ sel_even0 sel_even1 sel_odd0 sel_odd1 w0 w1 w2 w3 w4 w5 w6 w7
+ clk625 ref vctrl out0 out1 out2 out3 out4 out5 out6 out7 sclk sclkb
+ order0 order1 order2 order3 order4 order5 order6 order7 lead win_early win_late vdd 0 lulvane

* output loads
cloadout0 out0 0 10f
cloadout1 out1 0 10f
cloadout2 out2 0 10f
cloadout3 out3 0 10f
cloadout4 out4 0 10f
cloadout5 out5 0 10f
cloadout6 out6 0 10f
cloadout7 out7 0 10f
cloadsclk sclk 0 10f
cloadsclkb sclkb 0 10f

* reset and straps
vreset resetsource 0 pwl(0 0 0.4n 0 0.415n {vdd})
xbufreset 0 vddl resetsource rst_n BUFx2_ASAP7_75t_R
xtiehigh 0 vddl hi TIEHIx1_ASAP7_75t_R
xtielow 0 vddl lo TIELOx1_ASAP7_75t_R

* detector bits through kit buffers
xbufinclk625 0 vddl clk625 clk625_l BUFx2_ASAP7_75t_R
xbufinlead 0 vddl lead lead_l BUFx2_ASAP7_75t_R
xbufinwin_early 0 vddl win_early win_early_l BUFx2_ASAP7_75t_R
xbufinwin_late 0 vddl win_late win_late_l BUFx2_ASAP7_75t_R
xbufinorder0 0 vddl order0 order0_l BUFx2_ASAP7_75t_R
xbufinorder1 0 vddl order1 order1_l BUFx2_ASAP7_75t_R
xbufinorder2 0 vddl order2 order2_l BUFx2_ASAP7_75t_R
xbufinorder3 0 vddl order3 order3_l BUFx2_ASAP7_75t_R
xbufinorder4 0 vddl order4 order4_l BUFx2_ASAP7_75t_R
xbufinorder5 0 vddl order5 order5_l BUFx2_ASAP7_75t_R
xbufinorder6 0 vddl order6 order6_l BUFx2_ASAP7_75t_R
xbufinorder7 0 vddl order7 order7_l BUFx2_ASAP7_75t_R

* logic, cosimulated in icarus
* d_cosim hands the first node of a vector to the verilog msb, so both vectors run from bit 24 down
.options vntol=1e-5 abstol=1e-10
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model lulvane_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lulvane_logic.vvp"] delay=5p
aadc [clk625_l rst_n lead_l win_early_l win_late_l order0_l order1_l order2_l order3_l order4_l order5_l order6_l order7_l hi hi hi bandstrap0 bandstrap1 bandstrap2 lo lo lo lo lo lo] [din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 din16 din17 din18 din19 din20 din21 din22 din23 din24] adc_logic
acosim [din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] [dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] lulvane_cosim
adac [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18] [force_top_l rel_l lead_q_l dcc_hold_l band0_l band1_l band2_l sel_even0_l sel_even1_l sel_odd0_l sel_odd1_l w0_l w1_l w2_l w3_l w4_l w5_l w6_l w7_l] dac_logic

* logic outputs through kit buffers
xbufoutforce_top 0 vddl force_top_l force_top BUFx2_ASAP7_75t_R
xbufoutrel 0 vddl rel_l rel BUFx2_ASAP7_75t_R
xbufoutlead_q 0 vddl lead_q_l lead_q BUFx2_ASAP7_75t_R
xbufoutdcc_hold 0 vddl dcc_hold_l dcc_hold BUFx2_ASAP7_75t_R
xbufoutband0 0 vddl band0_l band0 BUFx2_ASAP7_75t_R
xbufoutband1 0 vddl band1_l band1 BUFx2_ASAP7_75t_R
xbufoutband2 0 vddl band2_l band2 BUFx2_ASAP7_75t_R
xbufoutsel_even0 0 vddl sel_even0_l sel_even0 BUFx2_ASAP7_75t_R
xbufoutsel_even1 0 vddl sel_even1_l sel_even1 BUFx2_ASAP7_75t_R
xbufoutsel_odd0 0 vddl sel_odd0_l sel_odd0 BUFx2_ASAP7_75t_R
xbufoutsel_odd1 0 vddl sel_odd1_l sel_odd1 BUFx2_ASAP7_75t_R
xbufoutw0 0 vddl w0_l w0 BUFx2_ASAP7_75t_R
xbufoutw1 0 vddl w1_l w1 BUFx2_ASAP7_75t_R
xbufoutw2 0 vddl w2_l w2 BUFx2_ASAP7_75t_R
xbufoutw3 0 vddl w3_l w3 BUFx2_ASAP7_75t_R
xbufoutw4 0 vddl w4_l w4 BUFx2_ASAP7_75t_R
xbufoutw5 0 vddl w5_l w5 BUFx2_ASAP7_75t_R
xbufoutw6 0 vddl w6_l w6 BUFx2_ASAP7_75t_R
xbufoutw7 0 vddl w7_l w7 BUFx2_ASAP7_75t_R

* band straps for each corner
.if (vdd > 0.72)
xbandstrap0 0 vddl bandstrap0 TIEHIx1_ASAP7_75t_R
xbandstrap1 0 vddl bandstrap1 TIEHIx1_ASAP7_75t_R
xbandstrap2 0 vddl bandstrap2 TIELOx1_ASAP7_75t_R
.elseif (vdd < 0.68)
xbandstrap0 0 vddl bandstrap0 TIELOx1_ASAP7_75t_R
xbandstrap1 0 vddl bandstrap1 TIELOx1_ASAP7_75t_R
xbandstrap2 0 vddl bandstrap2 TIELOx1_ASAP7_75t_R
.else
xbandstrap0 0 vddl bandstrap0 TIEHIx1_ASAP7_75t_R
xbandstrap1 0 vddl bandstrap1 TIELOx1_ASAP7_75t_R
xbandstrap2 0 vddl bandstrap2 TIELOx1_ASAP7_75t_R
.endif

* supplies too, or capacitors to vdd start with the supply's step across them
.ic v(vdd)={vdd} v(vddl)={vdd} v(vctrl)={preset_vctrl} v(xdut.xcore.trim)={trim_balance}
* slow bias nodes at their operating levels, since the run starts from these values and not from an operating point;
* the receiver's coupling nodes carry the charge of an input that starts at its low level
.ic v(inp)={vcm-swing} v(inn)={vcm+swing} v(xdut.xcore.xrx.gp)={0.305-swing} v(xdut.xcore.xrx.gn)={0.314+swing}
.ic v(xdut.xcore.xrx.vb)=0.374 v(xdut.xcore.xrx.xa)=0.417 v(xdut.xcore.xrx.xb)=0.336 v(xdut.xcore.xrx.tn)=0.052
.ic v(xdut.xcore.xrx.tp)=0.520 v(xdut.xcore.xrx.ya)=0.018 v(xdut.xcore.xrx.yb)=0.642 v(xdut.xcore.xrx.trimf)=0.2215 v(xdut.xcore.xrx.vbf)=0.241
.ic v(xdut.xcore.xcp.vbup)=0.44 v(xdut.xcore.xcp.dump)={preset_vctrl}
* dcc filters at their balance, and every divider node, whose dynamic nodes leave the operating point undefined
.ic v(xdut.xcore.xdcc.low0)={vdd/2} v(xdut.xcore.xdcc.low4)={vdd/2}
.ic v(xdut.xcore.xdiv.q1)=0 v(xdut.xcore.xdiv.q2)=0 v(xdut.xcore.xdiv.q3)=0 v(xdut.xcore.xdiv.x1)=0 v(xdut.xcore.xdiv.x2)=0
+ v(xdut.xcore.xdiv.x3)=0 v(xdut.xcore.xdiv.y1)=0 v(xdut.xcore.xdiv.y2)=0 v(xdut.xcore.xdiv.y3)=0

.save v(ref) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7) v(out0) v(out2) v(out4) v(out6) v(sclk) v(vctrl) v(rel) v(order0) v(order1) v(order2) v(order3) v(order4) v(order5) v(order6) v(order7) i(vdd)
.tran 1p 36n 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
rusage totcputime
let ref = v(ref)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
let ph4 = v(xdut.ph4)
let ph5 = v(xdut.ph5)
let ph6 = v(xdut.ph6)
let ph7 = v(xdut.ph7)
let out0 = v(out0)
let out2 = v(out2)
let out4 = v(out4)
let out6 = v(out6)
let sclk = v(sclk)
let vctrl = v(vctrl)
let rel = v(rel)
let order0 = v(order0)
let order1 = v(order1)
let order2 = v(order2)
let order3 = v(order3)
let order4 = v(order4)
let order5 = v(order5)
let order6 = v(order6)
let order7 = v(order7)
let ivdd = -i(vdd)
wrdata lock.dat ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 out0 out2 out4 out6 sclk vctrl ivdd rel order0 order1 order2 order3 order4 order5 order6 order7
.endc
.end
