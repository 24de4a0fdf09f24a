line bench: delay of the loaded line at the band ends, the search levels and 100 ps
.include circuits/dline.spice
.include circuits/clkin.spice
.include circuits/front.spice
.include circuits/detect.spice
.include benches/loaded_line.spice

.param period=333.333p

vdd vdd 0 {vdd}

* forwarded clock, 200 mV peak differential about 0.375 V, from its common mode, low first
vinp inps 0 pwl(0 0.375 20p 0.375 38.75p 0.275 {20p+period/2-18.75p} 0.275 {20p+period/2+18.75p} 0.475
+ {20p+period-18.75p} 0.475 {20p+period+18.75p} 0.275) r=38.75p
vinn inns 0 pwl(0 0.375 20p 0.375 38.75p 0.475 {20p+period/2-18.75p} 0.475 {20p+period/2+18.75p} 0.275
+ {20p+period-18.75p} 0.275 {20p+period+18.75p} 0.475) r=38.75p
rinp inps inp {50*res_scale}
rinn inns inn {50*res_scale}

* band bits and interpolator code 4 through 100 ohm
vband0 band0s 0 0
vband1 band1s 0 0
vband2 band2s 0 0
rband0 band0s band0 {100*res_scale}
rband1 band1s band1 {100*res_scale}
rband2 band2s band2 {100*res_scale}
vhigh high 0 {vdd}
vlow low 0 0
rhigh high codehigh {100*res_scale}
rlow low codelow {100*res_scale}
vctrl vctrl 0 {vdd/2}
cwireclk625 clk625 0 {0.15f*wire_scale}

xl inp inn vctrl band0 band1 band2 codelow codelow codelow codelow codehigh codehigh codehigh codehigh
+ codelow codelow codelow codelow clk625 sclk sclkb vdd 0 loaded_line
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

* KLU is asked for here because at ss Sparse found most operating points only by source stepping,
* at about 0.6 CPU minutes each against 0.15 to 0.26 with KLU.
.options klu

.save v(xl.ref) v(xl.refb) v(xl.ph0) v(xl.ph1) v(xl.ph2) v(xl.ph3) v(xl.ph4) v(xl.ph5) v(xl.ph6) v(xl.ph7)
+ v(xl.vbn) v(xl.vbp)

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
let lead = 20e-12
let ceiling = 2e-12

* Levels run back to back in one transient, paused by a stop at every period, and the band bits
* and vctrl change 25 ps ahead of an input edge. A pair therefore lies inside its level while D is
* under T - 25 ps less the receiver and pre delay.
let ahead = 25e-12

* A bit switched off mid-run leaves its capacitor's inner node at vss, which then creeps back to the
* output over nanoseconds and drags the delay. Such a level starts a new transient from its own
* operating point, and the 3 GHz ends are read in chains where bits only switch on.
compose chain_band values 0 0 1 1 3 3 7 7 2 2 6 6 4 4 5 5
compose chain_top values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0

* periods a read, fewest at the top, where the rails settle fastest, and most after vctrl falls to the bottom
compose chain_cycles values 5 3 3 5 4 3 3 5 5 3 3 5 5 3 3 5

* A read that has not settled by the post script's rule runs on a period at a time, up to this count.
let most_extra = 6

* reads: 16 band ends at 3 GHz, then band 0 at the top, the band search and the 100 ps search at 5 GHz
let stage = 0
let index = 0
let period = 1/3e9
let fresh = 1
let done = 0
let applied = 0
let searched = 0
let step = 4
let last_v = 0
let last_d = 0
let slope = 0
let top_delay = 1
let band = 0
let level = bottom
let failed = 0

while stage < 6
  if stage = 0
    let band = chain_band[index]
    let cycles = chain_cycles[index]
    let level = bottom
    if chain_top[index] = 1
      let level = top
    end
  end
  if stage = 1
    let band = 0
    let level = top
    let fresh = 1
    let period = 200e-12
  end
  if stage = 2
    let band = searched + step
    let level = middle
  end
  if stage = 3
    let band = 0
    let level = middle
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
  if stage > 0
    let cycles = 5
  end
  if stage = 5
    let cycles = 2
  end

  * bits that switch off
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
  let applied = band

  * new transient from the operating point, with a stop at every period boundary
  if fresh = 1
    delete all
    destroy all
    if period < 300e-12
      alterparam period=200p
    end
    reset
    let done = 0
    let cycles = 5
    let periods = 100
    let k = 1
    while k < periods
      let at = lead + (k + 0.5)*period - ahead
      stop when time = $&at
      let k = k + 1
    end
    let finish = lead + (periods + 0.5)*period - ahead
  end

  * run the level
  let bit0 = (band - 2*floor(band/2))*supply
  let bit1 = (floor(band/2) - 2*floor(band/4))*supply
  let bit2 = floor(band/4)*supply
  alter vctrl dc = $&level

  * The operating point is found with every band capacitor off and the read's bits switch on at the
  * first stop, because at ff it found no operating point with band 4 on.
  let run = 0
  if fresh = 1
    alter vband0 dc = 0
    alter vband1 dc = 0
    alter vband2 dc = 0
    tran $&ceiling $&finish 0 $&ceiling
    setplot const
    let run = 1
    let done = 1
    let fresh = 0
  end
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  let extra = 0
  let measuring = 1
  while measuring = 1
    while run < cycles
      resume
      setplot const
      let run = run + 1
      let done = done + 1
    end
    let now = lead + (done + 0.5)*period - ahead - 1e-12

    * an aborted transient leaves the run short of the stop, and a resume would start it again
    setplot tran1
    let last = time[length(time) - 1]
    setplot const
    let reached = 0
    let reached = tran1.last
    if reached < now
      echo lineerror the transient stopped at $&reached s, short of $&now s
      let failed = 1
      break
    end
    let from = lead + (done - 2.5)*period

    * swing of ref and ph4 over the last three periods, then their last three rising pairs
    setplot tran1
    meas tran refmax max v(xl.ref) from=$&from to=$&now
    meas tran refmin min v(xl.ref) from=$&from to=$&now
    meas tran tapmax max v(xl.ph4) from=$&from to=$&now
    meas tran tapmin min v(xl.ph4) from=$&from to=$&now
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
      meas tran lastrise when v(xl.ph4)=$&half rise=last from=$&from to=$&now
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
    setplot const
    let swings = tran1.swung
    let whole = tran1.inside
    let delays = tran1.pairs
    let first_pair = delays[0]
    let second_pair = delays[1]
    let third_pair = delays[2]
    let delay = third_pair

    * the starved rails settle over a few periods after a step, so the delay is extrapolated geometrically
    let change = delay - second_pair
    let before = second_pair - first_pair
    let still = 1
    if abs(change) <= 0.1e-12
      let still = 0
    end
    if abs(before) > 10e-15
      let ratio = change/before
      if ratio > 0
        if ratio < 0.85
          let delay = delay + change*ratio/(1 - ratio)
          let still = 0
        end
      end
    end

    * one more period while the read neither settles nor fails
    let measuring = 0
    if swings = 1
      if whole = 1
        if still = 1
          if extra < most_extra
            if done < periods - 2
              let measuring = 1
              let cycles = cycles + 1
              let extra = extra + 1
            end
          end
        end
      end
    end
  end
  if failed = 1
    break
  end
  let frequency = 1e-9/period
  echo lineread $&stage $&frequency $&band $&level $&swings $&first_pair $&second_pair $&third_pair

  * a pair cut by the next level is longer than T - 25 ps less ref's delay, so it reads late in the search
  if whole = 0
    if stage = 2
      let swings = 0
    else
      echo lineerror band $&band at $&level V reads longer than a level allows
      let failed = 1
      break
    end
  end

  * next read
  let early = 0
  if swings = 1
    if delay < target
      let early = 1
    end
  end
  let next = stage
  if stage = 5
    setplot tran1
    wrdata lock_point.txt v(xl.ref) v(xl.refb) v(xl.ph0) v(xl.ph1) v(xl.ph2) v(xl.ph3) v(xl.ph4) v(xl.ph5) v(xl.ph6) v(xl.ph7) v(xl.vbn) v(xl.vbp)
    setplot const
    let next = 6
  end
  if stage = 4
    if swings = 0
      echo lineerror band $&band does not swing at $&level V
      let failed = 1
      break
    end
    let slope = (delay - last_d)/(level - last_v)
    if slope > -1e-12
      echo lineerror the delay of band $&band does not fall as vctrl rises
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
        echo lineerror band $&band did not reach 100 ps in six reads
        let failed = 1
        break
      end
    end
  end
  if stage = 3
    if early = 0
      if top_delay > target
        echo lineerror band 0 reads late at the window top
        let failed = 1
        break
      end
    end
    let last_v = level
    let last_d = delay
    if swings = 0
      let last_v = top
      let last_d = top_delay
    end
    let next = 4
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
  if stage = 1
    if swings = 1
      let top_delay = delay
    end
    let next = 2
  end
  if stage = 0
    if swings = 0
      echo lineerror band $&band does not swing at $&level V at 3 GHz
      let failed = 1
      break
    end
    let index = index + 1
    if index > 15
      let next = 1
      let index = 0
    end
  end
  if next = 4
    if stage < 4
      let index = 0
      let slope = -0.3e-9
    end
  end
  let stage = next
end
if failed = 0
  echo linelock $&searched $&level $&slope
end

* rusage gives wall-clock times in this ngspice, so the process's CPU time is read from /proc
shell python3 $ROOT/benches/cpu.py
.endc
.end
