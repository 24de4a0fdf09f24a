lulvane loop with blocks moved to transistors one at a time

* step 0 is all behavioural; step 1 puts the line and bias on transistors, step 2 the
* detector buffers, pfd and retimer, step 3 the pump and filter, step 4 the receiver and dcc
.param step=0 preset=0.30 period=200p icp=40u cfvalue=100f
.param bandbit0=0 bandbit1=0 bandbit2=0
vdd vdd 0 {vdd}
.include circuits/dline.spice

* input clock
.if (step >= 4)
vinp inpsrc 0 pulse({0.375-0.1} {0.375+0.1} 0 37.5p 37.5p {period/2-37.5p} {period})
vinn innsrc 0 pulse({0.375+0.1} {0.375-0.1} 0 37.5p 37.5p {period/2-37.5p} {period})
rinp inpsrc inp 50
rinn innsrc inn 50
xrx inp inn trim ref refb vdd 0 rx
xdcc ph0 ph4 hold rel search trim vdd 0 dcc
vhold hold 0 0
vrel rel 0 {vdd}
vsearch search 0 0
* the receiver's latch leaves no operating point, so this step starts from its bias levels
.ic v(trim)={vdd/2} v(inp)=0.275 v(inn)=0.475 v(xrx.gp)=0.205 v(xrx.gn)=0.414 v(xrx.vb)=0.374 v(xrx.xa)=0.417 v(xrx.xb)=0.336
.ic v(xrx.tn)=0.052 v(xrx.tp)=0.520 v(xrx.ya)=0.018 v(xrx.yb)=0.642 v(xrx.trimf)=0.2215 v(xrx.vbf)=0.241 v(xdcc.low0)={vdd/2} v(xdcc.low4)={vdd/2}
.else
vck cksrc 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rck cksrc ck1 100
nck1n refb ck1 0 0 nmos_rvt nfin=16
nck1p refb ck1 vdd vdd pmos_rvt nfin=16
nck2n ref refb 0 0 nmos_rvt nfin=16
nck2p ref refb vdd vdd pmos_rvt nfin=16
.endif

* line
.if (step >= 1)
vb0 b0 0 {bandbit0*vdd}
vb1 b1 0 {bandbit1*vdd}
vb2 b2 0 {bandbit2*vdd}
xline ref refb vbn vbp b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dline
xbias vctrl vbn vbp vbcp vdd 0 rbias
.else
.func islew(v) {max(20u, 400u*(v-0.05))}
.subckt bstage in out vctrl vdd
bi x 0 i = -islew(v(vctrl))*tanh((v(in)-v(x))/0.02)
cx x 0 10f
bo y 0 v = {vdd}/2*(1+tanh((v(x)-{vdd}/2)/0.01))
ro y out 100
co out 0 2f
.ends
x1 ref ph1 vctrl vdd bstage
x2 ph1 ph2 vctrl vdd bstage
x3 ph2 ph3 vctrl vdd bstage
x4 ph3 ph4 vctrl vdd bstage
bph0 ph0 0 v = {vdd}-v(ph4)
.endif

* detector and release
vrelsrc relsrc 0 pwl(0 0 1.05n 0 1.065n {vdd})
.if (step >= 2)
nrel1n relb relsrc 0 0 nmos_rvt nfin=2
nrel1p relb relsrc vdd vdd pmos_rvt nfin=2
nrel2n rel relb 0 0 nmos_rvt nfin=2
nrel2p rel relb vdd vdd pmos_rvt nfin=2
xbufref ref refd vdd 0 detbuf
xbuffb ph0 fbd vdd 0 detbuf
xpfd refd fbd en_ref en_fb up upb dn dnb vdd 0 pfd
xretime refd fbd rel 0 en_ref en_fb vdd 0 retime
.else
.model adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model and2 d_and(rise_delay=20p fall_delay=5p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model pd d_pulldown(load=0)
.model pu d_pullup(load=0)
aadc [ref ph0 relsrc] [refd fbd reld] adc
apu hi pu
apd lo pd
ainv reld nrel inv
aand [upd dnd] both and2
aor [both nrel] rst or2
aup hi refd lo rst upd upbd dff
adn hi fbd lo rst dnd dnbd dff
adac [upd dnd upbd dnbd] [up dn upb dnb] dac
.endif

* pump and filter
vforce force 0 0
.if (step >= 3)
xcp up upb dn dnb vbcp force vctrl vdd 0 cp
xfilter vctrl 0 cfilt
.else
bcp 0 vctrl i = {icp}*(v(up)-v(dn))/{vdd}
cf vctrl 0 {cfvalue}
.endif
.ic v(vctrl)={preset}

.if (step >= 4)
.ic v(vdd)={vdd} v(xcp.vbup)=0.4375 v(xcp.dump)={preset}
.tran 1p 25n 0 1p uic
.else
.tran 1p 25n 0 1p
.endif
.control
set wr_singlescale
set wr_vecnames
run
let time = time
let ref = v(ref)
let ph0 = v(ph0)
let ph4 = v(ph4)
let vctrl = v(vctrl)
let rel = v(relsrc)
wrdata loop.dat ref ph0 ph4 vctrl rel
.endc
.end
