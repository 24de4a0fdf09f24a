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

* output buffers
xout0 0 vdd q0 y0 BUFx2_ASAP7_75t_R
cout0 y0 0 {1f*cap_scale}
xout1 0 vdd q1 y1 BUFx2_ASAP7_75t_R
cout1 y1 0 {1f*cap_scale}
xout2 0 vdd q2 y2 BUFx2_ASAP7_75t_R
cout2 y2 0 {1f*cap_scale}
xout3 0 vdd q3 y3 BUFx2_ASAP7_75t_R
cout3 y3 0 {1f*cap_scale}
xout4 0 vdd q4 y4 BUFx2_ASAP7_75t_R
cout4 y4 0 {1f*cap_scale}
xout5 0 vdd q5 y5 BUFx2_ASAP7_75t_R
cout5 y5 0 {1f*cap_scale}
xout6 0 vdd q6 y6 BUFx2_ASAP7_75t_R
cout6 y6 0 {1f*cap_scale}
xout7 0 vdd q7 y7 BUFx2_ASAP7_75t_R
cout7 y7 0 {1f*cap_scale}
xout8 0 vdd q8 y8 BUFx2_ASAP7_75t_R
cout8 y8 0 {1f*cap_scale}
xout9 0 vdd q9 y9 BUFx2_ASAP7_75t_R
cout9 y9 0 {1f*cap_scale}
xout10 0 vdd q10 y10 BUFx2_ASAP7_75t_R
cout10 y10 0 {1f*cap_scale}
xout11 0 vdd q11 y11 BUFx2_ASAP7_75t_R
cout11 y11 0 {1f*cap_scale}
xout12 0 vdd q12 y12 BUFx2_ASAP7_75t_R
cout12 y12 0 {1f*cap_scale}
xout13 0 vdd q13 y13 BUFx2_ASAP7_75t_R
cout13 y13 0 {1f*cap_scale}
xout14 0 vdd q14 y14 BUFx2_ASAP7_75t_R
cout14 y14 0 {1f*cap_scale}
xout15 0 vdd q15 y15 BUFx2_ASAP7_75t_R
cout15 y15 0 {1f*cap_scale}
xout16 0 vdd q16 y16 BUFx2_ASAP7_75t_R
cout16 y16 0 {1f*cap_scale}
xout17 0 vdd q17 y17 BUFx2_ASAP7_75t_R
cout17 y17 0 {1f*cap_scale}
xout18 0 vdd q18 y18 BUFx2_ASAP7_75t_R
cout18 y18 0 {1f*cap_scale}
xout19 0 vdd q19 y19 BUFx2_ASAP7_75t_R
cout19 y19 0 {1f*cap_scale}
xout20 0 vdd q20 y20 BUFx2_ASAP7_75t_R
cout20 y20 0 {1f*cap_scale}
xout21 0 vdd q21 y21 BUFx2_ASAP7_75t_R
cout21 y21 0 {1f*cap_scale}
xout22 0 vdd q22 y22 BUFx2_ASAP7_75t_R
cout22 y22 0 {1f*cap_scale}
xout23 0 vdd q23 y23 BUFx2_ASAP7_75t_R
cout23 y23 0 {1f*cap_scale}
xout24 0 vdd q24 y24 BUFx2_ASAP7_75t_R
cout24 y24 0 {1f*cap_scale}
xout25 0 vdd q25 y25 BUFx2_ASAP7_75t_R
cout25 y25 0 {1f*cap_scale}
xout26 0 vdd q26 y26 BUFx2_ASAP7_75t_R
cout26 y26 0 {1f*cap_scale}
xout27 0 vdd q27 y27 BUFx2_ASAP7_75t_R
cout27 y27 0 {1f*cap_scale}
xout28 0 vdd q28 y28 BUFx2_ASAP7_75t_R
cout28 y28 0 {1f*cap_scale}
xout29 0 vdd q29 y29 BUFx2_ASAP7_75t_R
cout29 y29 0 {1f*cap_scale}
xout30 0 vdd q30 y30 BUFx2_ASAP7_75t_R
cout30 y30 0 {1f*cap_scale}
xout31 0 vdd q31 y31 BUFx2_ASAP7_75t_R
cout31 y31 0 {1f*cap_scale}
xout32 0 vdd q32 y32 BUFx2_ASAP7_75t_R
cout32 y32 0 {1f*cap_scale}
xout33 0 vdd q33 y33 BUFx2_ASAP7_75t_R
cout33 y33 0 {1f*cap_scale}
xout34 0 vdd q34 y34 BUFx2_ASAP7_75t_R
cout34 y34 0 {1f*cap_scale}
xout35 0 vdd q35 y35 BUFx2_ASAP7_75t_R
cout35 y35 0 {1f*cap_scale}
xout36 0 vdd q36 y36 BUFx2_ASAP7_75t_R
cout36 y36 0 {1f*cap_scale}
xout37 0 vdd q37 y37 BUFx2_ASAP7_75t_R
cout37 y37 0 {1f*cap_scale}
xout38 0 vdd q38 y38 BUFx2_ASAP7_75t_R
cout38 y38 0 {1f*cap_scale}

.control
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
  let word = word + place * (v(y$k)[last] gt half)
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
