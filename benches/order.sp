order bench: samplers and window flops on the loaded line at T/2, beyond T and with ph0 moved cycle by cycle
.include circuits/dline.spice
.include circuits/clkin.spice
.include circuits/front.spice
.include circuits/detect.spice
.include benches/loaded_line.spice

vdd vdd 0 {vdd}
vctrl vctrlsource 0 {vdd/2}
rvctrl vctrlsource vctrl {1*res_scale}

* forwarded clock, 200 mV peak differential through 50 ohm
* the control block writes both waveforms before every run
vinp inps 0 pwl(0 0.375 1n 0.375)
vinn inns 0 pwl(0 0.375 1n 0.375)
rinp inps inp {50*res_scale}
rinn inns inn {50*res_scale}

* band bits and interpolator code 4 through 100 ohm
vband0 band0s 0 0
vband1 band1s 0 0
vband2 band2s 0 {vdd}
rband0 band0s band0 {100*res_scale}
rband1 band1s band1 {100*res_scale}
rband2 band2s band2 {100*res_scale}
vhigh high 0 {vdd}
vlow low 0 0
rhigh high codehigh {100*res_scale}
rlow low codelow {100*res_scale}

xl inp inn vctrl band0 band1 band2 codelow codelow codelow codelow codehigh codehigh codehigh codehigh
+ codelow codelow codelow codelow clk625 sclk sclkb vdd 0 loaded_line
csclk sclk 0 {10f*cap_scale}
csclkb sclkb 0 {10f*cap_scale}

* detector, release and pump on the detector buffers, as in the core
* the pump's charge flows into the source that holds vctrl
vrel relsource 0 0
vleadq leadqsource 0 {vdd}
vforcetop forcetopsource 0 0
vforcemid forcemidsource 0 0
rrel relsource rel {100*res_scale}
rleadq leadqsource leadq {100*res_scale}
rforcetop forcetopsource forcetop {100*res_scale}
rforcemid forcemidsource forcemid {100*res_scale}
xpfd xl.refd xl.fbd enref enfb up upb dn dnb vdd 0 pfd
xretime xl.refd xl.fbd rel leadq enref enfb vdd 0 retime
xcp up upb dn dnb xl.vbcp forcetop forcemid vctrl vdd 0 cp

* the product's divider on the receiver's clock, into the logic's input buffer
xdiv xl.ck clk625 vdd 0 div8
xlogicclk625 0 vdd clk625 clk625_logic BUFx2_ASAP7_75t_R

* samplers of a line beyond one period
* a line held at 1.5 T does not swing, but it would put ph[k] where the locked line puts ph[3k mod 8];
* these eight samplers watch the phase outputs in that order, so the taps keep the product's loads
xlong0 xl.out6 xl.out0 long0 vdd 0 osamp
xlong1 xl.out1 xl.out3 long1 vdd 0 osamp
xlong2 xl.out4 xl.out6 long2 vdd 0 osamp
xlong3 xl.out7 xl.out1 long3 vdd 0 osamp
xlong4 xl.out2 xl.out4 long4 vdd 0 osamp
xlong5 xl.out5 xl.out7 long5 vdd 0 osamp
xlong6 xl.out0 xl.out2 long6 vdd 0 osamp
xlong7 xl.out3 xl.out5 long7 vdd 0 osamp
xlogiclong0 0 vdd long0 long0_logic BUFx2_ASAP7_75t_R
xlogiclong1 0 vdd long1 long1_logic BUFx2_ASAP7_75t_R
xlogiclong2 0 vdd long2 long2_logic BUFx2_ASAP7_75t_R
xlogiclong3 0 vdd long3 long3_logic BUFx2_ASAP7_75t_R
xlogiclong4 0 vdd long4 long4_logic BUFx2_ASAP7_75t_R
xlogiclong5 0 vdd long5 long5_logic BUFx2_ASAP7_75t_R
xlogiclong6 0 vdd long6 long6_logic BUFx2_ASAP7_75t_R
xlogiclong7 0 vdd long7 long7_logic BUFx2_ASAP7_75t_R

* local nets
cwireinp inp 0 {0.15f*wire_scale}
cwireinn inn 0 {0.15f*wire_scale}
cwireclk625 clk625 0 {0.15f*wire_scale}
cwireclk625logic clk625_logic 0 {0.15f*wire_scale}
cwireband0 band0 0 {0.15f*wire_scale}
cwireband1 band1 0 {0.15f*wire_scale}
cwireband2 band2 0 {0.15f*wire_scale}
cwirecodehigh codehigh 0 {0.15f*wire_scale}
cwirecodelow codelow 0 {0.15f*wire_scale}
cwireup up 0 {0.15f*wire_scale}
cwireupb upb 0 {0.15f*wire_scale}
cwiredn dn 0 {0.15f*wire_scale}
cwirednb dnb 0 {0.15f*wire_scale}
cwireenref enref 0 {0.15f*wire_scale}
cwireenfb enfb 0 {0.15f*wire_scale}
cwirerel rel 0 {0.15f*wire_scale}
cwireleadq leadq 0 {0.15f*wire_scale}
cwireforcetop forcetop 0 {0.15f*wire_scale}
cwireforcemid forcemid 0 {0.15f*wire_scale}
cwirelong0 long0_logic 0 {0.15f*wire_scale}
cwirelong1 long1_logic 0 {0.15f*wire_scale}
cwirelong2 long2_logic 0 {0.15f*wire_scale}
cwirelong3 long3_logic 0 {0.15f*wire_scale}
cwirelong4 long4_logic 0 {0.15f*wire_scale}
cwirelong5 long5_logic 0 {0.15f*wire_scale}
cwirelong6 long6_logic 0 {0.15f*wire_scale}
cwirelong7 long7_logic 0 {0.15f*wire_scale}

* the receiver and the line find no operating point together unless the receiver's outputs are held, so
* they are held high and the input falls first, and the taps start at the levels they hold while ref is high
* the divider starts all low, one of the states that its own bench reaches
.ic v(xl.ck)={vdd} v(xl.ckb)=0
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0 v(xdiv.x1)=0 v(xdiv.x2)=0 v(xdiv.x3)=0 v(xdiv.y1)=0 v(xdiv.y2)=0 v(xdiv.y3)=0
.nodeset v(xl.ref)={vdd} v(xl.ph1)={vdd} v(xl.ph2)={vdd} v(xl.ph3)={vdd} v(xl.ph4)={vdd}
+ v(xl.ph5)=0 v(xl.ph6)=0 v(xl.ph7)=0 v(xl.ph0)=0
.nodeset v(xl.order0)=0 v(xl.order1)=0 v(xl.order2)=0 v(xl.order3)=0 v(xl.order4)=0 v(xl.order5)=0
+ v(xl.order6)=0 v(xl.order7)=0 v(xl.lead)=0 v(xl.win_early)=0 v(xl.win_late)=0

* the samplers' clocked nodes float at dc
.options rshunt=1e9 itl4=100 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vctrl xl.ref xl.refd xl.fbd clk625 xl.ph0 xl.ph1 xl.ph2 xl.ph3 xl.ph4 xl.ph5 xl.ph6 xl.ph7 xl.xdetect.early xl.xdetect.late xl.xdetect.refdelayed xl.win_early xl.win_late xl.lead xl.order0 xl.order1 xl.order2 xl.order3 xl.order4 xl.order5 xl.order6 xl.order7 long0 long1 long2 long3 long4 long5 long6 long7 xl.xdetect.xearly.clkb xl.xdetect.xholdearly.ckb xl.xdetect.xholdearly.ckd

let supply = @vdd[dc]
let half = supply/2

* search levels as the pump's own forces set them, read with the source let go
let source_ohms = @rvctrl[resistance]
alter rvctrl = 1e12
alter vforcemid dc = $&supply
tran 1p 2p 0 1p
let forced = v(vctrl)[0]
setplot const
let forced_mid = tran1.forced
destroy all
alter vforcemid dc = 0
alter vforcetop dc = $&supply
tran 1p 2p 0 1p
let forced = v(vctrl)[0]
setplot const
let forced_top = tran1.forced
destroy all
alter vforcetop dc = 0
alter rvctrl = $&source_ohms
let middle = forced_mid
let top = forced_top
echo orderforce $&middle $&top

* forwarded clock: input cycle n rises at first + n period and its fall moves by shift[n],
* which sets ph0's offset in ref cycle n + 1
let period = 200e-12
let first = 150e-12
let ramp = 18.75e-12
let common = 0.375
let swing = 0.1
let shift = vector(80)*0
let target = vector(80)*0
let role = vector(80)*0

* placement reads in ref cycles 7 to 20 of the lock-point run: the shifts of input cycles 6 to 19
* the +/-10 ps cycles alternate as in the main run, and each 20 ps event is bracketed by two single shifts
let calibration = vector(14)*0
let calibration[0] = 10e-12
let calibration[1] = -10e-12
let calibration[2] = 10e-12
let calibration[3] = -10e-12
let calibration[4] = 10e-12
let calibration[5] = -10e-12
let calibration[7] = 17e-12
let calibration[9] = -17e-12
let calibration[11] = 23e-12
let calibration[13] = -23e-12

* main run: periods A, B, C and in, one clk625 period each, then the rest of the sweep
let periods = vector(32)*0
let periods[2] = 20e-12
let periods[7] = -20e-12
let periods[15] = 20e-12
let periods[18] = -20e-12
let periods[25] = 10e-12
let periods[26] = -10e-12
let periods[27] = 10e-12
let periods[28] = -10e-12
let periods[29] = 10e-12
let periods[30] = -10e-12
* the window edges lie 1.36 to 1.39 times the window delay from ref, so the sweep spans 1.25 to 1.52 times it
compose sweep_order values 6 0 5 1 4 2 3
let sweep_low = 1.25
let sweep_step = 0.4/9

let probe_cycles = 6
let lock_cycles = 21
let tolerance = 1e-12
let gain_guess = 0.3e-9
let stage = 0
let step = 4
let searched = 0
let band = 4
let level = middle
let found_level = middle
let found_offset = 0
let last_level = 0
let last_offset = 0
let solves = 0
let failed = 0
let clock_cycle = -1
let lock_offset = 0
let wdelay = 0
let gains = vector(4)*0 + 1
let main_end = 0
let runs = probe_cycles

* stages: 0 band search, 1 band 0 at mid-window, 2 band 0 at the window top, 3 probe near the lock
* point, 4 lock point with the placement reads, 5 main run
while stage < 6

  * band and vctrl
  let bit0 = (band - 2*floor(band/2))*supply
  let bit1 = (floor(band/2) - 2*floor(band/4))*supply
  let bit2 = floor(band/4)*supply
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  alter vctrl dc = $&level

  * the detector runs only at the lock point, as the sequencer releases it after the search
  let release = 0
  if stage > 2
    let release = supply
  end
  alter vrel dc = $&release

  * targets of this run
  let target = target*0
  let role = role*0
  let runs = probe_cycles
  if stage = 4
    let runs = lock_cycles
  end
  if stage = 5
    * the judged periods start at the second clk625 edge, the sweep fills the cycles around them
    let start = clock_cycle + 9
    let k = 0
    while k < 32
      let cycle = start + k
      let target[cycle] = periods[k]
      let role[cycle] = 2 + floor(k/8)
      let k = k + 1
    end
    let ahead = start - 6
    let k = 0
    while k < 14
      let pair = floor(k/2)
      let magnitude = wdelay*(sweep_low + sweep_step*sweep_order[pair])
      let sign = 1 - 2*(k - 2*floor(k/2))
      let cycle = 4 + k
      if k > ahead - 1
        let cycle = start + 32 + k - ahead
      end
      let target[cycle] = sign*magnitude
      let role[cycle] = 1
      let k = k + 1
    end
    let main_end = start + 32 + 14 - ahead
    let runs = main_end + 1
    let k = 1
    while k < runs
      let goal = target[k]
      let kind = role[k]
      echo orderplan $&k $&goal $&kind
      let k = k + 1
    end
  end

  * input shifts: the placement reads' shift for each level, and in the main run the lock point's own offset
  let shift = shift*0
  if stage = 4
    let k = 0
    while k < 14
      let cycle = k + 6
      let shift[cycle] = calibration[k]
      let k = k + 1
    end
  end
  if stage = 5
    let k = 1
    while k < runs
      let goal = target[k]
      let kind = role[k]
      let applied = 1
      if goal < 0
        let applied = gains[0]
        if goal < -15e-12
          if kind > 1
            let applied = gains[3]
          end
        end
      end
      if goal > 0
        let applied = gains[1]
        if goal > 15e-12
          if kind > 1
            let applied = gains[2]
          end
        end
      end
      let cycle = k - 1
      let shift[cycle] = goal/applied - lock_offset
      let k = k + 1
    end
  end

  * both waveforms
  let points = 6 + 8*runs
  let wave = vector(points)*0
  let bar = vector(points)*0
  let wave[1] = common
  let bar[1] = common
  let wave[2] = first - period/2
  let bar[2] = first - period/2
  let wave[3] = common
  let bar[3] = common
  let wave[4] = first - period/2 + ramp
  let bar[4] = first - period/2 + ramp
  let wave[5] = common - swing
  let bar[5] = common + swing
  let k = 0
  while k < runs
    let rise = first + k*period
    let fall = rise + period/2 + shift[k]
    let i = 6 + 8*k
    let wave[i] = rise - ramp
    let bar[i] = rise - ramp
    let i = i + 1
    let wave[i] = common - swing
    let bar[i] = common + swing
    let i = i + 1
    let wave[i] = rise + ramp
    let bar[i] = rise + ramp
    let i = i + 1
    let wave[i] = common + swing
    let bar[i] = common - swing
    let i = i + 1
    let wave[i] = fall - ramp
    let bar[i] = fall - ramp
    let i = i + 1
    let wave[i] = common + swing
    let bar[i] = common - swing
    let i = i + 1
    let wave[i] = fall + ramp
    let bar[i] = fall + ramp
    let i = i + 1
    let wave[i] = common - swing
    let bar[i] = common + swing
    let k = k + 1
  end
  alter @vinp[pwl] = wave
  alter @vinn[pwl] = bar

  let stop = first + runs*period + 20e-12
  tran 2p $&stop 0 2p

  * swing of every tap over the last two cycles
  let from = first + (runs - 2)*period
  let swung = 1
  foreach tap ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
    meas tran tap_high max v(xl.$tap) from=$&from to=$&stop
    meas tran tap_low min v(xl.$tap) from=$&from to=$&stop
    if tap_high - tap_low < 0.9*supply
      let swung = 0
    end
  end

  * ph0's offset at the detector buffers in each ref cycle
  let offsets = vector(runs)*0
  let lead_read = 0
  if swung = 1
    let k = 1
    while k < runs
      let window_from = first + k*period
      let window_to = window_from + period
      meas tran ref_rise when v(xl.refd)=$&half rise=1 from=$&window_from to=$&window_to
      let window_from = ref_rise - period/2
      let window_to = ref_rise + period/2
      meas tran fb_rise when v(xl.fbd)=$&half rise=1 from=$&window_from to=$&window_to
      let offsets[k] = fb_rise - ref_rise
      let k = k + 1
    end

    * the early/late flop after the last ref edge, which is what the sequencer's search reads
    let lead_at = ref_rise + period/2
    meas tran lead_level find v(xl.lead) at=$&lead_at
    let lead_read = lead_level
  end

  * the first clk625 edge and the ref cycle before it
  let clock_found = -1
  if clock_cycle < 0
    meas tran clock_rise when v(clk625)=$&half rise=1
    let k = 0
    while k < runs
      let window_from = first + k*period
      let window_to = window_from + period
      meas tran ref_rise when v(xl.ref)=$&half rise=1 from=$&window_from to=$&window_to
      if ref_rise < clock_rise
        let clock_found = k
      end
      let k = k + 1
    end
  end

  * the window delay, refd to refdelayed, in the last cycle before the placement reads
  let window_delay = 0
  if stage = 4
    let window_from = first + (probe_cycles - 1)*period
    let window_to = window_from + period
    meas tran delay_from when v(xl.refd)=$&half rise=1 from=$&window_from to=$&window_to
    meas tran delay_to when v(xl.xdetect.refdelayed)=$&half rise=1 from=$&delay_from to=$&window_to
    let window_delay = delay_to - delay_from
  end

  if stage = 5
    wrdata main.txt v(xl.ref) v(xl.refd) v(xl.fbd) v(clk625) v(xl.ph0) v(xl.ph1) v(xl.ph2) v(xl.ph3) v(xl.ph4) v(xl.ph5) v(xl.ph6) v(xl.ph7) v(xl.xdetect.early) v(xl.xdetect.late) v(xl.xdetect.refdelayed) v(xl.win_early) v(xl.win_late) v(xl.lead) v(xl.order0) v(xl.order1) v(xl.order2) v(xl.order3) v(xl.order4) v(xl.order5) v(xl.order6) v(xl.order7) v(long0) v(long1) v(long2) v(long3) v(long4) v(long5) v(long6) v(long7) v(xl.xdetect.xearly.clkb) v(xl.xdetect.xholdearly.ckb) v(xl.xdetect.xholdearly.ckd)
  end

  setplot const
  let swings = tran1.swung
  let lead_value = tran1.lead_read
  let read = tran1.offsets
  let found_clock = tran1.clock_found
  let measured_delay = tran1.window_delay
  destroy all
  if clock_cycle < 0
    let clock_cycle = found_clock
    echo orderclock $&clock_cycle
    if clock_cycle < 1
      echo ordererror clk625 does not rise after a ref edge in the first run
      let failed = 1
      break
    end
  end

  * settled offset of the last three read cycles, as a geometric series
  let index = probe_cycles - 3
  let first_read = read[index]
  let index = index + 1
  let second_read = read[index]
  let index = index + 1
  let third_read = read[index]
  let settled = third_read
  let change = third_read - second_read
  let before = second_read - first_read
  if abs(before) > 10e-15
    let ratio = change/before
    if ratio > 0
      if ratio < 0.85
        let settled = third_read + change*ratio/(1 - ratio)
      end
    end
  end
  echo orderread $&stage $&band $&level $&swings $&lead_value $&first_read $&second_read $&third_read

  * next run
  let early = 0
  if swings = 1
    if lead_value > half
      let early = 1
    end
  end
  let next = stage
  if stage = 5
    let next = 6
  end
  if stage = 4
    if swings = 0
      echo ordererror band $&band does not swing at $&level V
      let failed = 1
      break
    end

    * gains of the alternating +/-10 ps cycles, and the shifts that put a single event at +/-20 ps
    let lock_offset = settled
    let wdelay = measured_delay
    let late_ten = (read[9] + read[11])/2 - settled
    let early_ten = (read[10] + read[12])/2 - settled
    let late_low = read[14] - settled
    let early_low = read[16] - settled
    let late_high = read[18] - settled
    let early_high = read[20] - settled
    if late_high - late_low < 1e-12
      echo ordererror a longer input high time does not move ph0 later
      let failed = 1
      break
    end
    if early_low - early_high < 1e-12
      echo ordererror a shorter input high time does not move ph0 earlier
      let failed = 1
      break
    end
    let late_shift = 17e-12 + (20e-12 - late_low)*6e-12/(late_high - late_low)
    let early_shift = -17e-12 + (-20e-12 - early_low)*6e-12/(early_low - early_high)
    let gains[0] = early_ten/(-10e-12)
    let gains[1] = late_ten/10e-12
    let gains[2] = 20e-12/late_shift
    let gains[3] = -20e-12/early_shift
    let gain0 = gains[0]
    let gain1 = gains[1]
    let gain2 = gains[2]
    let gain3 = gains[3]
    echo ordercal $&level $&settled $&wdelay $&gain0 $&gain1 $&gain2 $&gain3
    if vecmin(gains) < 0.5
      echo ordererror a placement gain is below 0.5
      let failed = 1
      break
    end
    if vecmax(gains) > 2
      echo ordererror a placement gain is above 2
      let failed = 1
      break
    end
    if abs(settled) < tolerance
      let next = 5
    else
      let slope = (settled - last_offset)/(level - last_level)
      if slope > -10e-12
        echo ordererror the offset of band $&band does not fall as vctrl rises
        let failed = 1
        break
      end
      let last_level = level
      let last_offset = settled
      let level = level - settled/slope
      let solves = solves + 1
      if solves > 4
        echo ordererror band $&band did not bring ph0 within 1 ps of ref in five reads
        let failed = 1
        break
      end
    end
  end
  if stage = 3
    if swings = 0
      echo ordererror band $&band does not swing at $&level V
      let failed = 1
      break
    end
    let slope = (settled - last_offset)/(level - last_level)
    if slope > -10e-12
      echo ordererror the offset of band $&band does not fall as vctrl rises
      let failed = 1
      break
    end
    let last_level = level
    let last_offset = settled
    let level = level - settled/slope
    let next = 4
  end
  if stage = 2
    if early = 0
      echo ordererror band 0 reads late at the window top
      let failed = 1
      break
    end
    let found_level = level
    let found_offset = settled
    let next = 3
  end
  if stage = 1
    let next = 3
    if early = 1
      let found_level = level
      let found_offset = settled
    else
      let next = 2
      let level = top
    end
  end
  if stage = 0
    if early = 1
      let searched = band
      let found_level = level
      let found_offset = settled
    end
    let step = floor(step/2)
    let band = searched + step
    if step < 1
      let next = 3
      let band = searched
      if searched = 0
        let next = 1
        let band = 0
        let level = middle
      end
    end
  end

  * a probe at a typical delay gain from the chosen band's read, then a secant through both, so that
  * the long lock-point run rarely has to be repeated
  if next = 3
    if stage < 3
      let last_level = found_level
      let last_offset = found_offset
      let level = found_level + found_offset/gain_guess
    end
  end
  let stage = next
end
if failed = 0
  echo orderlock $&band $&level $&lock_offset
end

* rusage gives wall-clock times in this ngspice, so the process's CPU time is read from /proc
shell python3 $ROOT/benches/cpu.py
.endc
.end
