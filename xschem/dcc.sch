v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 200 0 0 {name=N1 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=ph0b}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ph0}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {1 fin: light load on the tap} 60 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 200 0 0 {name=N2 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=ph0b}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=ph0}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vdd}
T {1 fin: light load on the tap} 460 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N3 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=ph4b}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=ph4}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vss}
T {same as N1} 860 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N4 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 170 0 1 {name=l13 lab=ph4b}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=ph4}
C {lab_pin.sym} 1220 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=vdd}
T {same as N2} 1260 190 0 0 0.15 0.15 {}
C {res.sym} 0 400 0 0 {name=R1 value="\{100k*res_scale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=ph0b}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=low0}
T {averages the low time of ph0} 60 390 0 0 0.15 0.15 {}
C {capa.sym} 400 400 0 0 {name=C1 value="\{50f*cap_scale\}"}
C {lab_pin.sym} 400 370 0 1 {name=l19 lab=low0}
C {lab_pin.sym} 400 430 0 1 {name=l20 lab=vss}
T {about 7 ns with the gates, ripple under 2 mV} 460 390 0 0 0.15 0.15 {}
C {res.sym} 800 400 0 0 {name=R2 value="\{100k*res_scale\}"}
C {lab_pin.sym} 800 370 0 1 {name=l21 lab=ph4b}
C {lab_pin.sym} 800 430 0 1 {name=l22 lab=low4}
T {averages the low time of ph4} 860 390 0 0 0.15 0.15 {}
C {capa.sym} 1200 400 0 0 {name=C2 value="\{50f*cap_scale\}"}
C {lab_pin.sym} 1200 370 0 1 {name=l23 lab=low4}
C {lab_pin.sym} 1200 430 0 1 {name=l24 lab=vss}
T {same as C1} 1260 390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N5 model=nmos_rvt l=84n nfin=128}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=pa}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=low0}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=ptail}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
T {128 fins: 0.5 ps sigma of high-time difference} 60 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 600 0 0 {name=N6 model=nmos_rvt l=84n nfin=128}
C {lab_pin.sym} 420 570 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=low4}
C {lab_pin.sym} 420 630 0 1 {name=l31 lab=ptail}
C {lab_pin.sym} 420 600 0 1 {name=l32 lab=vss}
T {matches N5} 460 590 0 0 0.15 0.15 {}
C {res.sym} 800 600 0 0 {name=R5 value="\{150k*res_scale\}"}
C {lab_pin.sym} 800 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l34 lab=pa}
T {preamplifier load, leaves the transconductor headroom} 860 590 0 0 0.15 0.15 {}
C {res.sym} 1200 600 0 0 {name=R6 value="\{150k*res_scale\}"}
C {lab_pin.sym} 1200 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1200 630 0 1 {name=l36 lab=pb}
T {preamplifier load} 1260 590 0 0 0.15 0.15 {}
C {res.sym} 0 800 0 0 {name=R7 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 770 0 1 {name=l37 lab=ptail}
C {lab_pin.sym} 0 830 0 1 {name=l38 lab=vss}
T {resistor tail steadies the gain over corners} 60 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 800 0 0 {name=N7 model=pmos_rvt l=84n nfin=16}
C {lab_pin.sym} 420 770 0 1 {name=l39 lab=trim}
C {lab_pin.sym} 380 800 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 420 830 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 420 800 0 1 {name=l42 lab=vdd}
T {84 nm: high gain, so the residual stays small} 460 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 800 0 0 {name=N8 model=pmos_rvt l=84n nfin=16}
C {lab_pin.sym} 820 770 0 1 {name=l43 lab=mirror}
C {lab_pin.sym} 780 800 0 0 {name=l44 lab=pa}
C {lab_pin.sym} 820 830 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 820 800 0 1 {name=l46 lab=vdd}
T {matches N7} 860 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 800 0 0 {name=N9 model=nmos_rvt l=84n nfin=16}
C {lab_pin.sym} 1220 770 0 1 {name=l47 lab=mirror}
C {lab_pin.sym} 1180 800 0 0 {name=l48 lab=mirror}
C {lab_pin.sym} 1220 830 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l50 lab=vss}
T {mirror, long like the pair} 1260 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=N10 model=nmos_rvt l=84n nfin=16}
C {lab_pin.sym} 20 970 0 1 {name=l51 lab=trim}
C {lab_pin.sym} -20 1000 0 0 {name=l52 lab=mirror}
C {lab_pin.sym} 20 1030 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l54 lab=vss}
T {long for gain} 60 990 0 0 0.15 0.15 {}
C {res.sym} 400 1000 0 0 {name=R8 value="\{300k*res_scale\}"}
C {lab_pin.sym} 400 970 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 400 1030 0 1 {name=l56 lab=tail}
T {transconductor current sets the loop bandwidth} 460 990 0 0 0.15 0.15 {}
C {capa.sym} 800 1000 0 0 {name=C3 value="\{800f*cap_scale\}"}
C {lab_pin.sym} 800 970 0 1 {name=l57 lab=trim}
C {lab_pin.sym} 800 1030 0 1 {name=l58 lab=vss}
T {integrator, loop 0.5 to 1.3 MHz} 860 990 0 0 0.15 0.15 {}
C {res.sym} 1200 1000 0 0 {name=R3 value="\{50k*res_scale\}"}
C {lab_pin.sym} 1200 970 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1200 1030 0 1 {name=l60 lab=mid}
T {midpoint for hold} 1260 990 0 0 0.15 0.15 {}
C {res.sym} 0 1200 0 0 {name=R4 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l61 lab=mid}
C {lab_pin.sym} 0 1230 0 1 {name=l62 lab=vss}
T {midpoint for hold} 60 1190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 1200 0 0 {name=N11 model=nmos_rvt l=21n nfin=4}
C {lab_pin.sym} 420 1170 0 1 {name=l63 lab=trim}
C {lab_pin.sym} 380 1200 0 0 {name=l64 lab=hold}
C {lab_pin.sym} 420 1230 0 1 {name=l65 lab=mid}
C {lab_pin.sym} 420 1200 0 1 {name=l66 lab=vss}
T {hold switch, much stronger than the transconductor} 460 1190 0 0 0.15 0.15 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ph0}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=ph4}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=hold}
C {opin.sym} -400 -110 0 0 {name=p4 lab=trim}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
