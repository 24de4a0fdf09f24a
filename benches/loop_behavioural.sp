lulvane loop on behavioural blocks

* supplies and input
.param vdd=0.7 period=200p icp=40u cfilt=100f
.param preset=0.264
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})

* behavioural line: each stage slews a node with a current set by vctrl
.param cstage=10f
.func islew(v) {max(20u, 400u*(v-0.05))}
.subckt bstage in out vctrl vdd
bi x 0 i = -islew(v(vctrl))*tanh((v(in)-v(x))/0.02)
cx x 0 {cstage}
bo y 0 v = {vdd}/2*(1+tanh((v(x)-{vdd}/2)/0.01))
ro y out 100
co out 0 2f
.ends
x1 ref ph1 vctrl vdd bstage
x2 ph1 ph2 vctrl vdd bstage
x3 ph2 ph3 vctrl vdd bstage
x4 ph3 ph4 vctrl vdd bstage
bph0 ph0 0 v = {vdd}-v(ph4)

* behavioural detector and pump
.model adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model and2 d_and(rise_delay=20p fall_delay=5p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model pd d_pulldown(load=0)
.model pu d_pullup(load=0)
vrel rel 0 pwl(0 0 1.05n 0 1.06n {vdd})
aadc [ref ph0 rel] [refd fbd reld] adc
apu hi pu
apd lo pd
ainv reld nrel inv
aand [upd dnd] both and2
aor [both nrel] rst or2
aup hi refd lo rst upd upbd dff
adn hi fbd lo rst dnd dnbd dff
adac [upd dnd] [up dn] dac
bcp 0 vctrl i = {icp}*(v(up)-v(dn))/{vdd}
cf vctrl 0 {cfilt}
.ic v(vctrl)={preset}

.tran 1p 30n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
let ivdd = -i(vdd)
let sclk = v(ph0)
wrdata lock.dat v(ref) v(ph0) v(ph4) v(vctrl) v(rel) v(up) v(dn)
.endc
.end
