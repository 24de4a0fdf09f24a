div8 divide ratio from three initial states, and power

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}

* reference clock with real edges
vsrc src 0 pulse(0 {vdd} 20p 15p 15p 85p 200p)
rsrc src src_r {200*res_scale}
xdrv 0 vdd src_r ref INVx2_ASAP7_75t_R
cref ref 0 {1f*cap_scale}

* dividers, each loaded by a kit buffer and route
xa ref clka vdda 0 div8
xb ref clkb vddb 0 div8
xc ref clkc vddc 0 div8
xla 0 vdd clka ya BUFx2_ASAP7_75t_R
xlb 0 vdd clkb yb BUFx2_ASAP7_75t_R
xlc 0 vdd clkc yc BUFx2_ASAP7_75t_R
cra clka 0 {2f*cap_scale}
crb clkb 0 {2f*cap_scale}
crc clkc 0 {2f*cap_scale}
cya ya 0 {1f*cap_scale}
cyb yb 0 {1f*cap_scale}
cyc yc 0 {1f*cap_scale}

* start states: all low, alternate, and a state no clock reaches
.ic v(xa.q1)=0 v(xa.q2)=0 v(xa.q3)=0 v(xa.x1)=0 v(xa.x2)=0 v(xa.x3)=0 v(xa.y1)=0 v(xa.y2)=0 v(xa.y3)=0
.ic v(xb.q1)={vdd} v(xb.q2)=0 v(xb.q3)={vdd} v(xb.x1)=0 v(xb.x2)={vdd} v(xb.x3)=0 v(xb.y1)={vdd} v(xb.y2)=0 v(xb.y3)={vdd}
.ic v(xc.q1)={vdd} v(xc.q2)={vdd} v(xc.q3)={vdd} v(xc.x1)={vdd} v(xc.x2)={vdd} v(xc.x3)={vdd} v(xc.y1)=0 v(xc.y2)=0 v(xc.y3)=0 v(xc.m1a)={vdd} v(xc.m2a)={vdd} v(xc.m3a)={vdd}

* the fifth rise of the slowest divider, the last edge read, comes at 8.06 ns at ss
.tran 1p 8.8n

.control
set num_threads=1
run
meas tran tref trig v(ref) val=0.35 rise=20 targ v(ref) val=0.35 rise=36
let supply = mean(v(vdd))
let okay = 1
let duty_worst = 0.5
foreach dut clka clkb clkc
  foreach n 2 3 4
    let m = $n + 1
    meas tran first when v($dut)=0.35 rise=$n
    meas tran next when v($dut)=0.35 rise=$&m
    meas tran level avg v($dut) from=$&first to=$&next
    let ratio = (next - first)/(tref/16)
    if abs(ratio - 8) > 0.01
      let okay = 0
    end
    let duty = level/supply
    if abs(duty - 0.5) > abs(duty_worst - 0.5)
      let duty_worst = duty
    end
  end
end
meas tran start when v(clka)=0.35 rise=2
meas tran stop when v(clka)=0.35 rise=5
meas tran idd avg i(vdda) from=$&start to=$&stop
let divide_ok = okay
let div8_power_mw = -idd*supply*1e3
let div8_duty_pct = duty_worst*100
print divide_ok
print div8_power_mw
print div8_duty_pct
* rusage gives wall-clock times in this ngspice, so the process's CPU time is read from /proc
shell python3 $ROOT/benches/cpu.py
.endc
.end
