lulvane logic cosimulation smoke test

vsupply vdd 0 {vdd}

* With the default tolerances the kit cells' operating point fails at tt and a
* transient step takes about twenty iterations, so both are loosened for logic.
.options vntol=1e-5 abstol=1e-10

* clocks and reset through kit buffers
vclock clock_source 0 pulse(0 {vdd} 400p 15p 15p 785p 1600p)
xclock 0 vdd clock_source clk625 BUFx2_ASAP7_75t_R
vbus bus_source 0 pulse(0 {vdd} 1n 15p 15p 4985p 10n)
xbus 0 vdd bus_source pclk BUFx2_ASAP7_75t_R
vreset reset_source 0 pwl(0 0 2.5n 0 2.515n {vdd})
xreset 0 vdd reset_source rst_n BUFx2_ASAP7_75t_R
cclock clk625 0 {1f*cap_scale}
cbus pclk 0 {1f*cap_scale}
creset rst_n 0 {1f*cap_scale}

* idle bus and detector bits
xhigh 0 vdd hi TIEHIx1_ASAP7_75t_R
xlow 0 vdd lo TIELOx1_ASAP7_75t_R

* logic
.model adc_buff adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_buff dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model lulvane_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lulvane_logic.vvp"] delay=5p
* lead high, the rest of the detector bits and the bus low
aadc [clk625 pclk rst_n hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo] [din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 din16 din17 din18 din19 din20 din21 din22 din23 din24 din25 din26 din27 din28 din29 din30 din31 din32 din33 din34 din35] adc_buff
* d_cosim fills the module's ports in order and gives the first node of each
* port to its most significant bit, so din, bus_in, dout and bus_out are each
* listed from the top bit down.
acosim [din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 din35 din34 din33 din32 din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14] [dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout38 dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21] lulvane_cosim
adac [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31 dout32 dout33 dout34 dout35 dout36 dout37 dout38] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38] dac_buff

* output buffers on the timed outputs
* The word is read at the bridge outputs. A kit buffer on each of the 39 outputs gave the same
* word and delays for about eight times the CPU time.
xout0 0 vdd q0 y0 BUFx2_ASAP7_75t_R
cout0 y0 0 {1f*cap_scale}
xout1 0 vdd q1 y1 BUFx2_ASAP7_75t_R
cout1 y1 0 {1f*cap_scale}
xout4 0 vdd q4 y4 BUFx2_ASAP7_75t_R
cout4 y4 0 {1f*cap_scale}

.control
set num_threads=1
tran 2p 14n
let half = mean(v(vdd)) / 2
meas tran reset_rise when v(rst_n)=$&half rise=1
meas tran edge6 when v(clk625)=$&half rise=6 td=$&reset_rise
meas tran force_fall when v(y0)=$&half fall=1
meas tran mid_rise when v(y1)=$&half rise=1
meas tran hold_fall when v(y4)=$&half fall=1
let force_delay_ps = (force_fall - edge6) * 1e12
let mid_delay_ps = (mid_rise - edge6) * 1e12
let hold_delay_ps = (hold_fall - edge6) * 1e12
let last = length(time) - 1
let word = 0
let place = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38
  let word = word + place * (v(q$k)[last] gt half)
  let place = place * 2
end
let timing_ok = (force_delay_ps gt 0) and (force_delay_ps lt 400) and (mid_delay_ps gt 0) and (mid_delay_ps lt 400) and (hold_delay_ps gt 0) and (hold_delay_ps lt 400)
* SEARCH with force_mid high, band 4 on trial and pready high
let cosim_ok = timing_ok and (word eq 137438953602)
echo "force_delay_ps = $&force_delay_ps"
echo "mid_delay_ps = $&mid_delay_ps"
echo "hold_delay_ps = $&hold_delay_ps"
echo "output word $&word"
echo "cosim_ok = $&cosim_ok"
* rusage gives wall-clock times in this ngspice, so the process's CPU time is read from /proc
shell python3 $ROOT/benches/cpu.py
.endc

.end
