rx bench: receivers with their next stages, the duty-correction loop and the buffers
.include circuits/clkin.spice

* Each part is a circuit of its own, rebuilt with alterparam and reset, so that the long dcc runs
* evaluate no receiver device. Parts: 1 receivers and buffers, 2 filter probes, 3 dcc cases, 4 release.
.param part=1

.param period=200p first_edge=40p
.param in_ramp=18.75p cmos_ramp=9.375p
.param swing=0.1 common=0.375
.param skew=8p

* dcc placement, set by the control block from the receivers and the probes
.param balance={vdd/2} step_lo=0 step_hi=0 trim_lo={vdd/2} trim_hi={vdd/2}
.param long_low0={vdd/2} long_low4={vdd/2} short_low0={vdd/2} short_low4={vdd/2}
.param lo_low0={vdd/2} lo_low4={vdd/2} hi_low0={vdd/2} hi_low4={vdd/2} joined_low={vdd/2}

* Clocks are pulses, each with a ramp in series that holds it at its mean until its first edge.
* A repeating pwl is avoided, because ngspice dropped one towards the far rail for a time point at a repeat.

* forwarded clock through 50 ohm
.subckt forwarded inp inn cm=0.375
vp sp cp pulse({cm-swing} {cm+swing} {first_edge-in_ramp} {2*in_ramp} {2*in_ramp} {period/2-2*in_ramp} {period})
vn sn cn pulse({cm+swing} {cm-swing} {first_edge-in_ramp} {2*in_ramp} {2*in_ramp} {period/2-2*in_ramp} {period})
vpc cp 0 pwl(0 {swing} {first_edge-in_ramp} {swing} {first_edge} 0)
vnc cn 0 pwl(0 {-swing} {first_edge-in_ramp} {-swing} {first_edge} 0)
rp sp inp {50*res_scale}
rn sn inn {50*res_scale}
.ends

* ph4 and its complement ph0 through 500 ohm, ph4 high for T/2 plus half the difference
.subckt taps ph4 ph0 difference=0
v4 s4 c4 pulse(0 {vdd} {first_edge-cmos_ramp} {2*cmos_ramp} {2*cmos_ramp} {period/2+difference/2-2*cmos_ramp} {period})
v0 s0 c0 pulse({vdd} 0 {first_edge-cmos_ramp} {2*cmos_ramp} {2*cmos_ramp} {period/2+difference/2-2*cmos_ramp} {period})
v4c c4 0 pwl(0 {vdd/2} {first_edge-cmos_ramp} {vdd/2} {first_edge} 0)
v0c c0 0 pwl(0 {-vdd/2} {first_edge-cmos_ramp} {-vdd/2} {first_edge} 0)
r4 s4 ph4 {500*res_scale}
r0 s0 ph0 {500*res_scale}
.ends

vdd vdd 0 {vdd}

.if (part == 1)

vctrl vctrl 0 {vdd/2}

* band 0 from a driver of about 100 ohm
vband0 bandsource0 0 0
vband1 bandsource1 0 0
vband2 bandsource2 0 0
rband0 bandsource0 band0 {100*res_scale}
rband1 bandsource1 band1 {100*res_scale}
rband2 bandsource2 band2 {100*res_scale}

* trim sweep at a common mode of 0.375 V, and both common-mode ends at trim vdd/2
vtrim_low trim_low 0 0.2
vtrim_under trim_under 0 {vdd/2-0.05}
vtrim_mid trim_mid 0 {vdd/2}
vtrim_over trim_over 0 {vdd/2+0.05}
vtrim_high trim_high 0 {vdd-0.2}
vtrim_cm030 trim_cm030 0 {vdd/2}
vtrim_cm045 trim_cm045 0 {vdd/2}
xsource_low inp_low inn_low forwarded
xsource_under inp_under inn_under forwarded
xsource_mid inp_mid inn_mid forwarded
xsource_over inp_over inn_over forwarded
xsource_high inp_high inn_high forwarded
xsource_cm030 inp_cm030 inn_cm030 forwarded cm=0.30
xsource_cm045 inp_cm045 inn_cm045 forwarded cm=0.45

* clock input cells, each with the divider on ck
xclk_low inp_low inn_low trim_low vctrl band0 band1 band2 ck_low ckb_low ref_low refb_low refd_low
+ vbnaux_low vbpaux_low vdd 0 clkin
xclk_under inp_under inn_under trim_under vctrl band0 band1 band2 ck_under ckb_under ref_under refb_under
+ refd_under vbnaux_under vbpaux_under vdd 0 clkin
xclk_mid inp_mid inn_mid trim_mid vctrl band0 band1 band2 ck_mid ckb_mid ref_mid refb_mid refd_mid
+ vbnaux_mid vbpaux_mid vdd 0 clkin
xclk_over inp_over inn_over trim_over vctrl band0 band1 band2 ck_over ckb_over ref_over refb_over refd_over
+ vbnaux_over vbpaux_over vdd 0 clkin
xclk_high inp_high inn_high trim_high vctrl band0 band1 band2 ck_high ckb_high ref_high refb_high
+ refd_high vbnaux_high vbpaux_high vdd 0 clkin
xclk_cm030 inp_cm030 inn_cm030 trim_cm030 vctrl band0 band1 band2 ck_cm030 ckb_cm030 ref_cm030 refb_cm030
+ refd_cm030 vbnaux_cm030 vbpaux_cm030 vdd 0 clkin
xclk_cm045 inp_cm045 inn_cm045 trim_cm045 vctrl band0 band1 band2 ck_cm045 ckb_cm045 ref_cm045 refb_cm045
+ refd_cm045 vbnaux_cm045 vbpaux_cm045 vdd 0 clkin
xdiv_low ck_low clk625_low vdd 0 div8
xdiv_under ck_under clk625_under vdd 0 div8
xdiv_mid ck_mid clk625_mid vdd 0 div8
xdiv_over ck_over clk625_over vdd 0 div8
xdiv_high ck_high clk625_high vdd 0 div8
xdiv_cm030 ck_cm030 clk625_cm030 vdd 0 div8
xdiv_cm045 ck_cm045 clk625_cm045 vdd 0 div8
cwireclk625_low clk625_low 0 {0.15f*wire_scale}
cwireclk625_under clk625_under 0 {0.15f*wire_scale}
cwireclk625_mid clk625_mid 0 {0.15f*wire_scale}
cwireclk625_over clk625_over 0 {0.15f*wire_scale}
cwireclk625_high clk625_high 0 {0.15f*wire_scale}
cwireclk625_cm030 clk625_cm030 0 {0.15f*wire_scale}
cwireclk625_cm045 clk625_cm045 0 {0.15f*wire_scale}

* buffers, each from a tap-like clock through 500 ohm with 15 ps edges
vdd_obuf vdd_obuf 0 {vdd}
vtap_obuf s_obuf c_obuf pulse(0 {vdd} {first_edge-cmos_ramp} {2*cmos_ramp} {2*cmos_ramp} {period/2-2*cmos_ramp} {period})
vtapc_obuf c_obuf 0 pwl(0 {vdd/2} {first_edge-cmos_ramp} {vdd/2} {first_edge} 0)
rtap_obuf s_obuf a_obuf {500*res_scale}
ctap_obuf a_obuf 0 {2f*wire_scale}
xobuf a_obuf y_obuf vdd_obuf 0 obuf
cout_obuf y_obuf 0 {10f*cap_scale}

* the detector buffer drives a 6+6-fin inverter for the detector, retimer and window-flop gates
vdd_detbuf vdd_detbuf 0 {vdd}
vtap_detbuf s_detbuf c_detbuf pulse(0 {vdd} {first_edge-cmos_ramp} {2*cmos_ramp} {2*cmos_ramp} {period/2-2*cmos_ramp} {period})
vtapc_detbuf c_detbuf 0 pwl(0 {vdd/2} {first_edge-cmos_ramp} {vdd/2} {first_edge} 0)
rtap_detbuf s_detbuf a_detbuf {500*res_scale}
ctap_detbuf a_detbuf 0 {2f*wire_scale}
xdetbuf a_detbuf y_detbuf vdd_detbuf 0 detbuf
nfan_n fan_detbuf y_detbuf 0 0 nmos_rvt l=21n nfin=6
nfan_p fan_detbuf y_detbuf vdd vdd pmos_rvt l=21n nfin=6
croute_detbuf y_detbuf 0 {1f*wire_scale}
cfan_detbuf fan_detbuf 0 {1f*wire_scale}

* the dividers' dynamic nodes and the receivers' latches have no unique dc state
.ic v(xdiv_low.q1)=0 v(xdiv_low.x1)=0 v(xdiv_low.y1)=0 v(xdiv_low.q2)=0 v(xdiv_low.x2)=0 v(xdiv_low.y2)=0
+ v(xdiv_low.q3)=0 v(xdiv_low.x3)=0 v(xdiv_low.y3)=0 v(xclk_low.xrx.ya)=0 v(xclk_low.xrx.yb)={vdd}
.ic v(xdiv_under.q1)=0 v(xdiv_under.x1)=0 v(xdiv_under.y1)=0 v(xdiv_under.q2)=0 v(xdiv_under.x2)=0
+ v(xdiv_under.y2)=0 v(xdiv_under.q3)=0 v(xdiv_under.x3)=0 v(xdiv_under.y3)=0 v(xclk_under.xrx.ya)=0
+ v(xclk_under.xrx.yb)={vdd}
.ic v(xdiv_mid.q1)=0 v(xdiv_mid.x1)=0 v(xdiv_mid.y1)=0 v(xdiv_mid.q2)=0 v(xdiv_mid.x2)=0 v(xdiv_mid.y2)=0
+ v(xdiv_mid.q3)=0 v(xdiv_mid.x3)=0 v(xdiv_mid.y3)=0 v(xclk_mid.xrx.ya)=0 v(xclk_mid.xrx.yb)={vdd}
.ic v(xdiv_over.q1)=0 v(xdiv_over.x1)=0 v(xdiv_over.y1)=0 v(xdiv_over.q2)=0 v(xdiv_over.x2)=0
+ v(xdiv_over.y2)=0 v(xdiv_over.q3)=0 v(xdiv_over.x3)=0 v(xdiv_over.y3)=0 v(xclk_over.xrx.ya)=0
+ v(xclk_over.xrx.yb)={vdd}
.ic v(xdiv_high.q1)=0 v(xdiv_high.x1)=0 v(xdiv_high.y1)=0 v(xdiv_high.q2)=0 v(xdiv_high.x2)=0
+ v(xdiv_high.y2)=0 v(xdiv_high.q3)=0 v(xdiv_high.x3)=0 v(xdiv_high.y3)=0 v(xclk_high.xrx.ya)=0
+ v(xclk_high.xrx.yb)={vdd}
.ic v(xdiv_cm030.q1)=0 v(xdiv_cm030.x1)=0 v(xdiv_cm030.y1)=0 v(xdiv_cm030.q2)=0 v(xdiv_cm030.x2)=0
+ v(xdiv_cm030.y2)=0 v(xdiv_cm030.q3)=0 v(xdiv_cm030.x3)=0 v(xdiv_cm030.y3)=0 v(xclk_cm030.xrx.ya)=0
+ v(xclk_cm030.xrx.yb)={vdd}
.ic v(xdiv_cm045.q1)=0 v(xdiv_cm045.x1)=0 v(xdiv_cm045.y1)=0 v(xdiv_cm045.q2)=0 v(xdiv_cm045.x2)=0
+ v(xdiv_cm045.y2)=0 v(xdiv_cm045.q3)=0 v(xdiv_cm045.x3)=0 v(xdiv_cm045.y3)=0 v(xclk_cm045.xrx.ya)=0
+ v(xclk_cm045.xrx.yb)={vdd}
.nodeset v(ref_low)=0 v(ref_under)=0 v(ref_mid)=0 v(ref_over)=0 v(ref_high)=0 v(ref_cm030)=0 v(ref_cm045)=0

.elseif (part == 2)

* two copies on a long ph4 and two on a long ph0, the second of each with its filters 10 mV lower
vtrim trim 0 {vdd/2}
xtaps_p4 ph4_p4 ph0_p4 taps difference={skew}
xtaps_p0 ph4_p0 ph0_p0 taps difference={-skew}
xp4a ph0_p4 ph4_p4 0 vdd 0 trim vdd 0 dcc
xp4b ph0_p4 ph4_p4 0 vdd 0 trim vdd 0 dcc
xp0a ph0_p0 ph4_p0 0 vdd 0 trim vdd 0 dcc
xp0b ph0_p0 ph4_p0 0 vdd 0 trim vdd 0 dcc
.ic v(xp4a.low0)={vdd*(0.5+skew/(2*period))} v(xp4a.low4)={vdd*(0.5-skew/(2*period))}
+ v(xp4b.low0)={vdd*(0.5+skew/(2*period))-0.01} v(xp4b.low4)={vdd*(0.5-skew/(2*period))-0.01}
+ v(xp0a.low0)={vdd*(0.5-skew/(2*period))} v(xp0a.low4)={vdd*(0.5+skew/(2*period))}
+ v(xp0b.low0)={vdd*(0.5-skew/(2*period))-0.01} v(xp0b.low4)={vdd*(0.5+skew/(2*period))-0.01}

.elseif (part == 3)

* long4 and long0 held at the balance, the loop cases held 5 mV either side of it with the
* difference that the receiver gives there, free and stopped from the balance
xtaps_long4 ph4_long4 ph0_long4 taps difference={skew}
xtaps_long0 ph4_long0 ph0_long0 taps difference={-skew}
xtaps_loop_lo ph4_loop_lo ph0_loop_lo taps difference={step_lo}
xtaps_loop_hi ph4_loop_hi ph0_loop_hi taps difference={step_hi}
xtaps_free ph4_free ph0_free taps difference={skew}
xtaps_stopped ph4_stopped ph0_stopped taps difference={skew}
xdcc_long4 ph0_long4 ph4_long4 hold_long4 rel_long4 search_long4 trim_long4 vdd 0 dcc
xdcc_long0 ph0_long0 ph4_long0 hold_long0 rel_long0 search_long0 trim_long0 vdd 0 dcc
xdcc_loop_lo ph0_loop_lo ph4_loop_lo hold_loop_lo rel_loop_lo search_loop_lo trim_loop_lo vdd 0 dcc
xdcc_loop_hi ph0_loop_hi ph4_loop_hi hold_loop_hi rel_loop_hi search_loop_hi trim_loop_hi vdd 0 dcc
xdcc_free ph0_free ph4_free hold_free rel_free search_free trim_free vdd 0 dcc
xdcc_stopped ph0_stopped ph4_stopped hold_stopped rel_stopped search_stopped trim_stopped vdd 0 dcc
vhold_long4 hold_long4 0 0
vhold_long0 hold_long0 0 0
vhold_loop_lo hold_loop_lo 0 0
vhold_loop_hi hold_loop_hi 0 0
vhold_free hold_free 0 0
vhold_stopped hold_stopped 0 0
vrel_long4 rel_long4 0 {vdd}
vrel_long0 rel_long0 0 {vdd}
vrel_loop_lo rel_loop_lo 0 {vdd}
vrel_loop_hi rel_loop_hi 0 {vdd}
vrel_free rel_free 0 {vdd}
vrel_stopped rel_stopped 0 0
vsearch_long4 search_long4 0 0
vsearch_long0 search_long0 0 0
vsearch_loop_lo search_loop_lo 0 0
vsearch_loop_hi search_loop_hi 0 0
vsearch_free search_free 0 0
vsearch_stopped search_stopped 0 0
croute_long4 trim_long4 0 {1f*wire_scale}
croute_long0 trim_long0 0 {1f*wire_scale}
croute_loop_lo trim_loop_lo 0 {1f*wire_scale}
croute_loop_hi trim_loop_hi 0 {1f*wire_scale}
croute_free trim_free 0 {1f*wire_scale}
croute_stopped trim_stopped 0 {1f*wire_scale}
vtrim_long4 trim_long4 0 {balance}
vtrim_long0 trim_long0 0 {balance}
vtrim_loop_lo trim_loop_lo 0 {trim_lo}
vtrim_loop_hi trim_loop_hi 0 {trim_hi}

* a free trim carries the receiver's follower gate, its load in the core
vrx_free rxin_free 0 {common}
vrx_stopped rxin_stopped 0 {common}
xrx_free rxin_free rxin_free trim_free rxck_free rxckb_free vdd 0 rx
xrx_stopped rxin_stopped rxin_stopped trim_stopped rxck_stopped rxckb_stopped vdd 0 rx

* filters start where the probes found them to settle, or at their common level where the run switch joins them
.ic v(xrx_free.ya)=0 v(xrx_free.yb)={vdd} v(trim_free)={balance}
+ v(xrx_stopped.ya)=0 v(xrx_stopped.yb)={vdd} v(trim_stopped)={balance}
.ic v(xdcc_long4.low0)={long_low0} v(xdcc_long4.low4)={long_low4}
+ v(xdcc_long0.low0)={short_low0} v(xdcc_long0.low4)={short_low4}
+ v(xdcc_loop_lo.low0)={lo_low0} v(xdcc_loop_lo.low4)={lo_low4}
+ v(xdcc_loop_hi.low0)={hi_low0} v(xdcc_loop_hi.low4)={hi_low4}
+ v(xdcc_free.low0)={long_low0} v(xdcc_free.low4)={long_low4}
+ v(xdcc_stopped.low0)={joined_low} v(xdcc_stopped.low4)={joined_low}

.else

* hold asserted for 10 cycles against a long ph4, then released
xtaps_release ph4_release ph0_release taps difference={skew}
xdcc_release ph0_release ph4_release hold_release rel_release search_release trim_release vdd 0 dcc
vhold_release hold_release 0 pwl(0 {vdd} {first_edge+10*period} {vdd} {first_edge+10*period+15p} 0)
vrel_release rel_release 0 {vdd}
vsearch_release search_release 0 0
croute_release trim_release 0 {1f*wire_scale}
vrx_release rxin_release 0 {common}
xrx_release rxin_release rxin_release trim_release rxck_release rxckb_release vdd 0 rx
.ic v(xrx_release.ya)=0 v(xrx_release.yb)={vdd} v(trim_release)={vdd/2}
+ v(xdcc_release.low0)={joined_low} v(xdcc_release.low4)={joined_low}

.endif

* The samplers on ref and refb float while their clocks rest. ngspice applies options whatever
* the part, so the shunts are lifted again before the dcc parts.
.options klu rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let supply = @vdd[dc]
let half = supply/2
let period = 200e-12
let first_edge = 40e-12
let skew = 8e-12
let trim_step = 0.005
let failed = 0

* receivers and buffers
save ck_low ckb_low ref_low ck_under ckb_under ref_under ck_mid ckb_mid ref_mid ck_over ckb_over ref_over
+ ck_high ckb_high ref_high ck_cm030 ckb_cm030 ref_cm030 ck_cm045 ckb_cm045 ref_cm045 inp_mid inn_mid
+ a_obuf y_obuf vdd_obuf#branch a_detbuf y_detbuf
+ @n.xclk_mid.xrx.n6[ids] @n.xclk_mid.xrx.n18[ids] @n.xclk_mid.xrx.n20[ids] @n.xclk_mid.xrx.n15[ids]
+ @n.xclk_mid.xrx.n16[ids] @n.xclk_mid.xrx.n8[ids] @n.xclk_mid.xrx.n10[ids] @n.xclk_mid.xrx.n12[ids]
+ @n.xclk_mid.xrx.n14[ids]
tran 1p 1640p 0 2p
wrdata rx.txt ck_low ckb_low ref_low ck_under ckb_under ref_under ck_mid ckb_mid ref_mid ck_over ckb_over
+ ref_over ck_high ckb_high ref_high ck_cm030 ckb_cm030 ref_cm030 ck_cm045 ckb_cm045 ref_cm045 inp_mid
+ inn_mid a_obuf y_obuf i(vdd_obuf) a_detbuf y_detbuf
+ @n.xclk_mid.xrx.n6[ids] @n.xclk_mid.xrx.n18[ids] @n.xclk_mid.xrx.n20[ids] @n.xclk_mid.xrx.n15[ids]
+ @n.xclk_mid.xrx.n16[ids] @n.xclk_mid.xrx.n8[ids] @n.xclk_mid.xrx.n10[ids] @n.xclk_mid.xrx.n12[ids]
+ @n.xclk_mid.xrx.n14[ids]
let part_failed = 0

* ref's duty over whole cycles after the third, at each trim of the sweep
let settle = first_edge + 3*period
let duties = vector(5)*0
let k = 0
foreach name low under mid over high
  meas tran duty_first when v(ref_$name)=$&half rise=1 from=$&settle
  meas tran duty_last when v(ref_$name)=$&half rise=last
  let high_time = 0
  let edge = duty_first
  while edge < duty_last - period/2
    meas tran duty_fall when v(ref_$name)=$&half fall=1 from=$&edge
    meas tran duty_next when v(ref_$name)=$&half rise=1 from=$&duty_fall
    let high_time = high_time + duty_fall - edge
    let edge = duty_next
  end
  let duties[k] = 100*high_time/(duty_last - duty_first)
  let k = k + 1
end

* trim where ref is high half the time, and the duty's slope there
let trims = vector(5)
let trims[0] = 0.2
let trims[1] = supply/2 - 0.05
let trims[2] = supply/2
let trims[3] = supply/2 + 0.05
let trims[4] = supply - 0.2
let balance = supply/2
let gain = 0
let found = 0
let k = 0
while k < 4
  let below = duties[k] - 50
  let above = duties[k+1] - 50
  let crossing = 0
  if below*above < 0
    let crossing = 1
  end
  if below = 0
    let crossing = 1
  end
  if found = 0
    if crossing = 1
      let gain = (duties[k+1] - duties[k])/(trims[k+1] - trims[k])
      let balance = trims[k] - below/gain
      let found = 1
    end
  end
  let k = k + 1
end
if found = 0
  echo rxerror ref's duty never reaches 50% over the trim sweep
  let part_failed = 1
end
echo rxplace $&balance $&gain

setplot const
let balance = tran1.balance
let gain = tran1.gain
let failed = tran1.part_failed
destroy all

* ph4 minus ph0 per volt of trim is twice ref's high time per volt, since ph0 is ph4's complement
let slope = 2*period*gain/100
if slope <= 0
  echo rxerror the receiver's duty falls with trim, so the duty loop has no negative feedback
  let failed = 1
end

* filter probes
if failed = 0
  alterparam part=2
  reset
  option rshunt=1e30
  delete all
  save ph4_p4 xp4a.ph0b xp4a.ph4b xp4a.low0 xp4a.low4 xp4b.ph0b xp4b.ph4b xp4b.low0 xp4b.low4
  + ph4_p0 xp0a.ph0b xp0a.ph4b xp0a.low0 xp0a.low4 xp0b.ph0b xp0b.ph4b xp0b.low0 xp0b.low4
  tran 2p 4040p 0 2p
  wrdata probe.txt ph4_p4 xp4a.ph0b xp4a.ph4b xp4a.low0 xp4a.low4 xp4b.ph0b xp4b.ph4b xp4b.low0 xp4b.low4
  + ph4_p0 xp0a.ph0b xp0a.ph4b xp0a.low0 xp0a.low4 xp0b.ph0b xp0b.ph4b xp0b.low0 xp0b.low4
  let part_failed = 0

  * Each inverter's mean output sags towards its filter's level, so the two copies give the level
  * at which filter and inverter agree. The ripple offset is the filter at each rise of ph4, where
  * the dcc runs begin, less its mean.
  set probes = ( p4 p0 )
  set filters = ( xp4a.low0 xp4b.low0 xp4a.low4 xp4b.low4 xp0a.low0 xp0b.low0 xp0a.low4 xp0b.low4 )
  set outputs = ( xp4a.ph0b xp4b.ph0b xp4a.ph4b xp4b.ph4b xp0a.ph0b xp0b.ph0b xp0a.ph4b xp0b.ph4b )
  let levels = vector(8)*0
  let means = vector(8)*0
  let ripples = vector(8)*0
  let states = vector(8)*0
  * ph4's rise lags the start of cycle 8 by a femtosecond, which meas misses when it searches from there
  let settle = first_edge + 8*period - period/4
  let p = 0
  while p < 2
    let n = p + 1
    meas tran probe_first when v(ph4_$probes[$&n])=$&half rise=1 from=$&settle
    meas tran probe_last when v(ph4_$probes[$&n])=$&half rise=last

    * meas avg moves its window ends onto time points, so the means are taken over the exact
    * window, as a trapezoid sum with the points outside it moved onto its ends
    let before = time lt probe_first
    let after = time gt probe_last
    let inside = (1 - before)*(1 - after)
    let clamped = time*inside + probe_first*before + probe_last*after
    let points = length(time)
    let widths = clamped[1,points-1] - clamped[0,points-2]
    let span = 2*(probe_last - probe_first)/(points - 1)

    let j = 0
    while j < 4
      let m = 4*p + j
      let n = m + 1
      meas tran probe_from find v($filters[$&n]) at=$&probe_first
      meas tran probe_to find v($filters[$&n]) at=$&probe_last
      let wave = v($filters[$&n])*inside + probe_from*before + probe_to*after
      let probe_level = mean((wave[1,points-1] + wave[0,points-2])*widths)/span
      meas tran probe_from find v($outputs[$&n]) at=$&probe_first
      meas tran probe_to find v($outputs[$&n]) at=$&probe_last
      let wave = v($outputs[$&n])*inside + probe_from*before + probe_to*after
      let probe_mean = mean((wave[1,points-1] + wave[0,points-2])*widths)/span
      let total = 0
      let rises = 0
      let edge = probe_first
      let more = 1
      while more = 1
        meas tran probe_at find v($filters[$&n]) at=$&edge
        let total = total + probe_at
        let rises = rises + 1
        let more = 0
        if edge < probe_last - period/2
          let search = edge + period/2
          let p1 = p + 1
          meas tran probe_next when v(ph4_$probes[$&p1])=$&half rise=1 from=$&search
          let edge = probe_next
          let more = 1
        end
      end
      let levels[m] = probe_level
      let means[m] = probe_mean
      let ripples[m] = total/rises - probe_level
      let j = j + 1
    end

    * copies a and b of low0, then of low4
    let ideal0 = supply*(0.5 + (1 - 2*p)*skew/(2*period))
    let ideal4 = supply - ideal0
    let side = 0
    while side < 2
      let a = 4*p + 2*side
      let b = a + 1
      let sag = (means[a] - means[b])/(levels[a] - levels[b])
      if sag < 0
        echo rxerror the inverter's mean output moves against its filter's level
        let part_failed = 1
      end
      if sag >= 0.5
        echo rxerror the inverter's mean output moves by half or more of its filter's level
        let part_failed = 1
      end
      let settled = (means[a] - sag*levels[a])/(1 - sag)
      let ideal = ideal0 + side*(ideal4 - ideal0)
      let states[4*p + side] = settled - ideal
      let states[4*p + 2 + side] = (ripples[a] + ripples[b])/2
      let side = side + 1
    end
    let p = p + 1
  end
  let p4_offset0 = states[0]
  let p4_offset4 = states[1]
  let p4_ripple0 = states[2]
  let p4_ripple4 = states[3]
  let p0_offset0 = states[4]
  let p0_offset4 = states[5]
  let p0_ripple0 = states[6]
  let p0_ripple4 = states[7]
  echo rxstate p4 $&p4_offset0 $&p4_offset4 $&p4_ripple0 $&p4_ripple4
  echo rxstate p0 $&p0_offset0 $&p0_offset4 $&p0_ripple0 $&p0_ripple4

  setplot const
  let states = tran1.states
  let failed = tran1.part_failed
  destroy all
end

* dcc cases
if failed = 0

  * filter starts, interpolated in the case's difference between the probes at -8 ps and +8 ps
  let differences = vector(4)
  let differences[0] = skew
  let differences[1] = -skew
  let differences[2] = -slope*trim_step
  let differences[3] = slope*trim_step
  let starts = vector(9)*0
  let k = 0
  while k < 4
    let difference = differences[k]
    let share = (difference + skew)/(2*skew)
    let offset0 = states[4] + share*(states[0] - states[4])
    let offset4 = states[5] + share*(states[1] - states[5])
    let ripple0 = states[6] + share*(states[2] - states[6])
    let ripple4 = states[7] + share*(states[3] - states[7])
    let ideal0 = supply*(0.5 + difference/(2*period))
    let ideal4 = supply - ideal0
    let starts[2*k] = ideal0 + offset0 + ripple0
    let starts[2*k + 1] = ideal4 + offset4 + ripple4
    if k = 0
      let starts[8] = (ideal0 + offset0 + ideal4 + offset4)/2
    end
    let k = k + 1
  end
  let trim_lo = balance - trim_step
  let trim_hi = balance + trim_step
  let step_lo = differences[2]
  let step_hi = differences[3]
  let long_low0 = starts[0]
  let long_low4 = starts[1]
  let short_low0 = starts[2]
  let short_low4 = starts[3]
  let lo_low0 = starts[4]
  let lo_low4 = starts[5]
  let hi_low0 = starts[6]
  let hi_low4 = starts[7]
  let joined_low = starts[8]
  echo rxcases $&balance $&slope $&long_low0 $&long_low4 $&short_low0 $&short_low4 $&lo_low0 $&lo_low4 $&hi_low0 $&hi_low4 $&joined_low

  alterparam part=3
  alterparam balance=$&balance
  alterparam trim_lo=$&trim_lo
  alterparam trim_hi=$&trim_hi
  alterparam step_lo=$&step_lo
  alterparam step_hi=$&step_hi
  alterparam long_low0=$&long_low0
  alterparam long_low4=$&long_low4
  alterparam short_low0=$&short_low0
  alterparam short_low4=$&short_low4
  alterparam lo_low0=$&lo_low0
  alterparam lo_low4=$&lo_low4
  alterparam hi_low0=$&hi_low0
  alterparam hi_low4=$&hi_low4
  alterparam joined_low=$&joined_low
  reset
  option rshunt=1e30
  delete all
  save ph0_long4 ph4_long4 vtrim_long4#branch ph0_long0 ph4_long0 vtrim_long0#branch ph0_loop_lo ph4_loop_lo
  + vtrim_loop_lo#branch ph0_loop_hi ph4_loop_hi vtrim_loop_hi#branch ph0_free ph4_free trim_free
  + ph0_stopped ph4_stopped trim_stopped
  tran 2p 30040p 0 2p
  wrdata dcc.txt ph0_long4 ph4_long4 i(vtrim_long4) ph0_long0 ph4_long0 i(vtrim_long0) ph0_loop_lo ph4_loop_lo
  + i(vtrim_loop_lo) ph0_loop_hi ph4_loop_hi i(vtrim_loop_hi) ph0_free ph4_free trim_free
  + ph0_stopped ph4_stopped trim_stopped
  destroy all

  * release, in a run of its own because it needs fewer cycles
  alterparam part=4
  reset
  option rshunt=1e30
  delete all
  save ph0_release ph4_release trim_release
  tran 2p 16040p 0 2p
  wrdata release.txt ph0_release ph4_release trim_release
end

* rusage gives wall-clock times in this ngspice, so the process's CPU time is read from /proc
shell python3 $ROOT/benches/cpu.py
.endc
.end
