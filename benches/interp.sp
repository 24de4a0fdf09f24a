interp bench: interpolator linearity and code steps on the loaded line at 100 ps
.include circuits/dline.spice
.include circuits/clkin.spice
.include circuits/front.spice
.include circuits/detect.spice
.include benches/loaded_line.spice
.include benches/interp_codes.spice

.param period=200p

vdd vdd 0 {vdd}

* forwarded clock, 200 mV peak differential about 0.375 V, from its common mode, low first
vinp inps 0 pwl(0 0.375 20p 0.375 38.75p 0.275 {20p+period/2-18.75p} 0.275 {20p+period/2+18.75p} 0.475
+ {20p+period-18.75p} 0.475 {20p+period+18.75p} 0.275) r=38.75p
vinn inns 0 pwl(0 0.375 20p 0.375 38.75p 0.475 {20p+period/2-18.75p} 0.475 {20p+period/2+18.75p} 0.275
+ {20p+period-18.75p} 0.275 {20p+period+18.75p} 0.475) r=38.75p
rinp inps inp {50*res_scale}
rinn inns inn {50*res_scale}

* band bits through 100 ohm
vband0 band0s 0 0
vband1 band1s 0 0
vband2 band2s 0 0
rband0 band0s band0 {100*res_scale}
rband1 band1s band1 {100*res_scale}
rband2 band2s band2 {100*res_scale}
vctrl vctrl 0 {vdd/2}
cwireclk625 clk625 0 {0.15f*wire_scale}

xl inp inn vctrl band0 band1 band2 sel_even0 sel_even1 sel_odd0 sel_odd1 w0 w1 w2 w3 w4 w5 w6 w7
+ clk625 sclk sclkb vdd 0 loaded_line
csclk sclk 0 {10f*cap_scale}
csclkb sclkb 0 {10f*cap_scale}

* The receiver and the line find no operating point together unless the receiver's outputs are held.
* They are held high and the input falls first, so the taps start at the levels they hold while ref is high.
.ic v(xl.ck)={vdd} v(xl.ckb)=0
.nodeset v(xl.ref)={vdd} v(xl.ph1)={vdd} v(xl.ph2)={vdd} v(xl.ph3)={vdd} v(xl.ph4)={vdd}
+ v(xl.ph5)=0 v(xl.ph6)=0 v(xl.ph7)=0 v(xl.ph0)=0
.nodeset v(xl.order0)=0 v(xl.order1)=0 v(xl.order2)=0 v(xl.order3)=0 v(xl.order4)=0 v(xl.order5)=0
+ v(xl.order6)=0 v(xl.order7)=0 v(xl.lead)=0 v(xl.win_early)=0 v(xl.win_late)=0

* the samplers' clocked nodes float at dc
.options rshunt=1e9 itl4=100

* only what the reads and the sweep use
.save v(xl.ref) v(xl.ph0) v(xl.ph1) v(xl.ph2) v(xl.ph3) v(xl.ph4) v(xl.ph5) v(xl.ph6) v(xl.ph7) v(xl.piout)
+ v(xl.xpi.sump)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let supply = @vdd[dc]
let half = supply/2
let bottom = 0.2
let top = supply - 0.2
let middle = supply/2
let target = 100e-12
let tolerance = 0.2e-12
let period = 200e-12
let lead = 20e-12
let ceiling = 2e-12
let sweep_stop = @vsweepstop[dc]

* Band reads run back to back in one transient, paused by a stop at every period, and the band bits
* change 25 ps ahead of an input edge. The code sources leave code 0 at 16 periods, so a chain of band
* reads starts afresh rather than run past 15.
let ahead = 25e-12
let chain_limit = 15

* reads: the band search at mid-window, band 0 at the top if it reads late there, then vctrl for 100 ps
let stage = 2
let index = 0
let searched = 0
let step = 4
let last_v = 0
let last_d = 0
let slope = 0
let level = middle
let fresh = 1
let done = 0
let applied = 0
let failed = 0

while stage < 5 | stage > 5
  if stage = 2
    let band = searched + step
    let level = middle
  end
  if stage = 3
    let band = 0
    let level = middle
  end
  if stage = 6
    let band = 0
    let level = top
  end
  if stage = 4
    let band = searched
    let level = last_v - (last_d - target)/slope
    if level < bottom
      let level = bottom
    end
    if level > top
      let level = top
    end
  end
  let bit0 = (band - 2*floor(band/2))*supply
  let bit1 = (floor(band/2) - 2*floor(band/4))*supply
  let bit2 = floor(band/4)*supply

  if stage = 4
    * A vctrl read starts from its own operating point and runs on into the sweep once it lands
    * within the tolerance, so the sweep's code 0 holds for 16 periods from the operating point.
    delete all
    destroy all
    reset
    let read_stop = lead + 7.75*period
    stop when time = $&read_stop
    alter vband0 dc = $&bit0
    alter vband1 dc = $&bit1
    alter vband2 dc = $&bit2
    alter vctrl dc = $&level
    tran $&ceiling $&sweep_stop 0 $&ceiling
    setplot tran1
    let last = time[length(time) - 1]
    setplot const
    let reached = tran1.last
    if reached < read_stop - 1e-12
      echo interperror the read at $&level V stopped at $&reached s
      let failed = 1
      break
    end
    let from = lead + 4.5*period
    let first_edge = 5
  else
    * bits that switch off, or a chain that would reach the sweep's codes, start a new transient
    let was = applied
    let will = band
    let k = 0
    while k < 3
      if was - 2*floor(was/2) > will - 2*floor(will/2)
        let fresh = 1
      end
      let was = floor(was/2)
      let will = floor(will/2)
      let k = k + 1
    end
    if done + 5 > chain_limit
      let fresh = 1
    end
    let applied = band
    alter vband0 dc = $&bit0
    alter vband1 dc = $&bit1
    alter vband2 dc = $&bit2
    alter vctrl dc = $&level
    let run = 0
    if fresh = 1
      delete all
      destroy all
      reset
      let done = 0
      let k = 1
      while k < chain_limit + 1
        let at = lead + (k + 0.5)*period - ahead
        stop when time = $&at
        let k = k + 1
      end
      alter vband0 dc = $&bit0
      alter vband1 dc = $&bit1
      alter vband2 dc = $&bit2
      alter vctrl dc = $&level
      let finish = lead + (chain_limit + 1.5)*period - ahead
      tran $&ceiling $&finish 0 $&ceiling
      setplot const
      let run = 1
      let fresh = 0
    end
    while run < 5
      resume
      setplot const
      let run = run + 1
    end
    let done = done + 5
    let now = lead + (done + 0.5)*period - ahead - 1e-12

    * an aborted transient leaves the run short of the stop, and a resume would start it again
    setplot tran1
    let last = time[length(time) - 1]
    setplot const
    let reached = tran1.last
    if reached < now
      echo interperror the band read stopped at $&reached s, short of $&now s
      let failed = 1
      break
    end
    let from = lead + (done - 2.5)*period
    let first_edge = 0
  end

  * swing of ref and ph4 over the last three periods, then the delay of each of their rising pairs
  setplot tran1
  let read_end = time[length(time) - 1]
  meas tran refmax max v(xl.ref) from=$&from to=$&read_end
  meas tran refmin min v(xl.ref) from=$&from to=$&read_end
  meas tran tapmax max v(xl.ph4) from=$&from to=$&read_end
  meas tran tapmin min v(xl.ph4) from=$&from to=$&read_end
  let swung = 1
  if refmax < 0.9*supply
    let swung = 0
  end
  if tapmax < 0.9*supply
    let swung = 0
  end
  if refmin > 0.1*supply
    let swung = 0
  end
  if tapmin > 0.1*supply
    let swung = 0
  end
  let inside = 1
  let pairs = vector(3)*0
  if swung = 1
    if first_edge > 0
      let k = 0
      while k < 3
        let edge = first_edge + k
        meas tran refrise when v(xl.ref)=$&half rise=$&edge
        meas tran taprise when v(xl.ph4)=$&half rise=$&edge
        let pairs[k] = taprise - refrise
        let k = k + 1
      end
    else
      meas tran lastrise when v(xl.ph4)=$&half rise=last from=$&from to=$&read_end
      let k = 0
      while k < 3
        let edge = lead + (done - 3 + k + 0.5)*period - 5e-12
        meas tran refrise when v(xl.ref)=$&half rise=1 td=$&edge
        if k < 2
          meas tran taprise when v(xl.ph4)=$&half rise=1 td=$&refrise
          let pairs[k] = taprise - refrise
        else
          let pairs[k] = lastrise - refrise
          if lastrise < refrise
            let inside = 0
          end
        end
        let k = k + 1
      end
    end
  end
  setplot const
  let swings = tran1.swung
  let whole = tran1.inside
  let delays = tran1.pairs
  let first_pair = delays[0]
  let second_pair = delays[1]
  let third_pair = delays[2]
  let delay = third_pair

  * the bias and the starved rails settle over a few cycles, so the delay is extrapolated geometrically
  let change = delay - second_pair
  let before = second_pair - first_pair
  if abs(before) > 10e-15
    let ratio = change/before
    if ratio > 0
      if ratio < 0.85
        let delay = delay + change*ratio/(1 - ratio)
      end
    end
  end
  echo interpread $&stage $&band $&level $&swings $&first_pair $&second_pair $&third_pair

  * a pair cut by the next band read is too long for the search and reads late
  if whole = 0
    let swings = 0
  end

  * next read
  let early = 0
  if swings = 1
    if delay < target
      let early = 1
    end
  end
  let next = stage
  if stage = 4
    if swings = 0
      echo interperror band $&band does not swing at $&level V
      let failed = 1
      break
    end
    let slope = (delay - last_d)/(level - last_v)
    if slope > -1e-12
      echo interperror the delay of band $&band does not fall as vctrl rises
      let failed = 1
      break
    end
    if abs(delay - target) < tolerance
      let next = 5
    else
      let last_v = level
      let last_d = delay
      let index = index + 1
      if index > 5
        echo interperror band $&band did not reach 100 ps in six reads
        let failed = 1
        break
      end
    end
  end
  if stage = 6
    if early = 0
      echo interperror band 0 reads late at the window top
      let failed = 1
      break
    end
    let last_v = level
    let last_d = delay
    let next = 4
  end
  if stage = 3
    let next = 4
    let last_v = level
    let last_d = delay
    if early = 0
      let next = 6
    end
  end
  if stage = 2
    if early = 1
      let searched = band
      let last_v = level
      let last_d = delay
    end
    let step = floor(step/2)
    if step < 1
      let next = 4
      if searched = 0
        let next = 3
      end
    end
  end
  if next = 4
    if stage = 4
      let next = 4
    else
      let index = 0
      let slope = -0.3e-9
    end
  end
  let stage = next
end

* the sweep, on from the last read
if failed = 0
  echo interplock $&searched $&level
  resume
  setplot tran1
  let last = time[length(time) - 1]
  setplot const
  let reached = tran1.last
  if reached < sweep_stop - 1e-12
    echo interperror the sweep stopped at $&reached s
  else
    setplot tran1
    wrdata sweep.txt v(xl.ref) v(xl.ph0) v(xl.ph1) v(xl.ph2) v(xl.ph3) v(xl.ph4) v(xl.ph5) v(xl.ph6) v(xl.ph7) v(xl.piout) v(xl.xpi.sump)
  end
end

* rusage gives wall-clock times in this ngspice, so the process's CPU time is read from /proc
shell python3 $ROOT/benches/cpu.py
.endc
.end
