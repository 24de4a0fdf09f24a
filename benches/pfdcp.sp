pfdcp detector and pump at 5 GHz, offset sweeps over the window, pump currents and forced levels

.include $ROOT/circuits/detect.spice

* the detector cell's flops and the pump's amplifiers leave nodes with no DC path
.option rshunt=1e9

.param offset=0 level={vdd/2} lead=0 release=110p running=0

vsupply vdd 0 {vdd}

* ref and fb with 15 ps edges through the product's detector buffers
* behavioural sources, because a pulse source's breakpoint at every corner cuts the time step to a tenth
* a dc sweep hands its swept value to time, so run holds every behavioural source low until the transients
.func phase(t) {t - 200p*floor(t/200p)}
.func clock(t) {vdd*u(t)*max(0, min(1, min(phase(t)/15p, (115p - phase(t))/15p)))}
vrun run 0 {running}
bref refsrc 0 v = v(run)*clock(time - 92.5p)
bfb fbsrc 0 v = v(run)*clock(time - 92.5p - {offset + (offset < 0)*200p})
rrefsrc refsrc refin {500*res_scale}
rfbsrc fbsrc fbin {500*res_scale}
xbufref refin ref vdd 0 detbuf
xbuffb fbin fb vdd 0 detbuf
xdetect ref fb 0 0 0 0 0 0 0 0 0 det_order0 det_order1 det_order2 det_order3 det_order4 det_order5 det_order6 det_order7
+ det_lead det_early det_late vbn vbp 0 0 0 vdd 0 detect
cref ref 0 {1f*wire_scale}
cfb fb 0 {1f*wire_scale}

* release and lead through two inverters each, as the logic drives them
brelsrc relsrc 0 v = v(run)*{vdd}*max(0, min(1, (time - {release})/15p))
vleadsrc leadsrc 0 {lead*vdd}
rrelsrc relsrc relg {500*res_scale}
rleadsrc leadsrc leadg {500*res_scale}
nrelp relb relg vdd vdd pmos_rvt l=21n nfin=4
nreln relb relg 0 0 nmos_rvt l=21n nfin=4
nrelbufp rel relb vdd vdd pmos_rvt l=21n nfin=4
nrelbufn rel relb 0 0 nmos_rvt l=21n nfin=4
nleadp leadb leadg vdd vdd pmos_rvt l=21n nfin=4
nleadn leadb leadg 0 0 nmos_rvt l=21n nfin=4
nleadbufp leadq leadb vdd vdd pmos_rvt l=21n nfin=4
nleadbufn leadq leadb 0 0 nmos_rvt l=21n nfin=4
cwirerelb relb 0 {0.15f*wire_scale}
cwireleadb leadb 0 {0.15f*wire_scale}

* detector and pump, reference from rbias at the held vctrl
xretime ref fb rel leadq en_ref en_fb vdd 0 retime
xpfd ref fb en_ref en_fb up upb dn dnb vdd 0 pfd
xbias vctrl vbn vbp vbcp vdd 0 rbias
xcp up upb dn dnb vbcp 0 0 vctrl vdd 0 cp
vhold vctrl 0 {level}
cvctrl vctrl 0 {1f*wire_scale}
cvbcp vbcp 0 {1f*wire_scale}
cwireup up 0 {0.15f*wire_scale}
cwireupb upb 0 {0.15f*wire_scale}
cwiredn dn 0 {0.15f*wire_scale}
cwirednb dnb 0 {0.15f*wire_scale}
cwireenref en_ref 0 {0.15f*wire_scale}
cwireenfb en_fb 0 {0.15f*wire_scale}

* a second pump and filter with static switches and force inputs, for the DC points
vsup sup 0 0
vsupb supb 0 {vdd}
vsdn sdn 0 0
vsdnb sdnb 0 {vdd}
vstop stop 0 0
vsmid smid 0 0
xsbias svctrl svbn svbp svbcp vdd 0 rbias
xs sup supb sdn sdnb svbcp stop smid svctrl vdd 0 cp
xsfilt svctrl vdd 0 cfilt
vstatic svctrl 0 dc {vdd/2} ac 1
csvctrl svctrl 0 {1f*wire_scale}
csvbcp svbcp 0 {1f*wire_scale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let supply = v(vdd)
setplot const
let vdd = op1.supply
let bottom = 0.2
let top = vdd - 0.2
echo "supply $&vdd"

* pump currents with each side on and off at seven levels over the window
let step = (top - bottom) / 6
let last = top + step / 4
foreach up 0 1
  foreach dn 0 1
    setplot const
    let upgate = $up * vdd
    let upbgate = (1 - $up) * vdd
    let dngate = $dn * vdd
    let dnbgate = (1 - $dn) * vdd
    alter vsup dc = $&upgate
    alter vsupb dc = $&upbgate
    alter vsdn dc = $&dngate
    alter vsdnb dc = $&dnbgate
    dc vstatic $&const.bottom $&const.last $&const.step
    let level = v(svctrl)
    let current = i(vstatic)
    foreach k 0 1 2 3 4 5 6
      let here = level[$k]
      let into = current[$k]
      echo "pump $up $dn $&here $&into"
    end
  end
end

* headroom of the tails and the main sources, pump idle
alter vsup dc = 0
alter vsupb dc = $&const.vdd
alter vsdn dc = 0
alter vsdnb dc = $&const.vdd
foreach k 0 1 2 3 4 5 6
  setplot const
  let here = bottom + $k * step
  alter vstatic dc = $&here
  op
  let atail = v(xs.atail)
  let btail = v(xs.btail)
  let dsrc = v(xs.dsrc)
  let usrc = vdd - v(xs.usrc)
  echo "head $&const.here $&atail $&@n.xs.n15[vdssat] $&btail $&@n.xs.n20[vdssat] $&dsrc $&@n.xs.n1[vdssat] $&usrc $&@n.xs.n4[vdssat]"
end

* capacitance on vctrl at 100 MHz, pump idle
foreach k 0 3 6
  setplot const
  let here = bottom + $k * step
  alter vstatic dc = $&here
  ac lin 1 100meg 100meg
  let cf = imag(-i(vstatic)) / (2 * pi * 100e6)
  echo "cap $&const.here $&cf"
end

* forced levels, where the held vctrl draws no current
alter vstop dc = $&const.vdd
dc vstatic $&const.bottom $&const.vdd 5m
meas dc forced when i(vstatic)=0
echo "force top $&forced"
alter vstop dc = 0
alter vsmid dc = $&const.vdd
dc vstatic $&const.bottom $&const.vdd 5m
meas dc forced when i(vstatic)=0
echo "force mid $&forced"
alter vsmid dc = 0
setplot const
let half = vdd / 2
alter vstatic dc = $&half

* offset sweeps, each run released at one of four phases after a ref edge, with lead on the leading side
save v(ref) v(fb) v(up) v(dn) v(rel) i(vhold)
alterparam running = 1
setplot const
let count = 0
foreach place 0 1 2
  setplot const
  let held = vdd / 2
  set offsets = ( 0 5 -5 20 -20 50 -50 90 -90 )
  if $place eq 1
    let held = bottom
    set offsets = ( 0 5 -5 50 -50 90 -90 )
  end
  if $place eq 2
    let held = top
    set offsets = ( 0 5 -5 50 -50 90 -90 )
  end
  alterparam level = $&held
  foreach off $offsets
    setplot const
    let shift = $off * 1e-12
    let phase = 10e-12 + 50e-12 * (count - 4 * floor(count / 4))
    let count = count + 1
    let at = 100e-12 + phase - 7.5e-12
    let leading = $off lt 0
    alterparam offset = $&shift
    alterparam release = $&at
    alterparam lead = $&leading
    reset
    tran 1p 1.3n 0 2p
    echo "sweep $place $&const.held $off $&const.phase $&const.leading"
    wrdata sweep_{$place}_{$off}.dat v(ref) v(fb) v(up) v(dn) v(rel) i(vhold)
  end
end

* rusage gives wall-clock times in this ngspice, so the process's CPU time is read from /proc
shell python3 $ROOT/benches/cpu.py
.endc

.end
