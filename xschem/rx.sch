v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=xa}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=tn}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {32 fins: 2.7 mV sigma with its p twin} 60 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 200 0 0 {name=N2 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=xb}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=tn}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
T {32 fins: matches N1} 460 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 200 0 0 {name=N3 model=pmos_slvt l=21n nfin=32}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=xa}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=tp}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vdd}
T {32 fins: 2.7 mV sigma with its n twin} 860 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N4 model=pmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1220 170 0 1 {name=l13 lab=xb}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 1220 230 0 1 {name=l15 lab=tp}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=vdd}
T {32 fins: matches N3} 1260 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N5 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=tn}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vb}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {self-biased tail} 60 390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 400 0 0 {name=N6 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=tp}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=vb}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=vdd}
T {self-biased tail, vb near vdd/2} 460 390 0 0 0.15 0.15 {}
C {res.sym} 800 400 0 0 {name=R1 value="\{10k*res_scale\}"}
C {lab_pin.sym} 800 370 0 1 {name=l25 lab=xa}
C {lab_pin.sym} 800 430 0 1 {name=l26 lab=vb}
T {output common-mode sense} 860 390 0 0 0.15 0.15 {}
C {res.sym} 1200 400 0 0 {name=R2 value="\{10k*res_scale\}"}
C {lab_pin.sym} 1200 370 0 1 {name=l27 lab=xb}
C {lab_pin.sym} 1200 430 0 1 {name=l28 lab=vb}
T {output common-mode sense} 1260 390 0 0 0.15 0.15 {}
C {capa.sym} 0 600 0 0 {name=C1 value="\{40f*cap_scale\}"}
C {lab_pin.sym} 0 570 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 0 630 0 1 {name=l30 lab=gp}
T {ac coupling, so any input common mode works} 60 590 0 0 0.15 0.15 {}
C {capa.sym} 400 600 0 0 {name=C2 value="\{40f*cap_scale\}"}
C {lab_pin.sym} 400 570 0 1 {name=l31 lab=inn}
C {lab_pin.sym} 400 630 0 1 {name=l32 lab=gn}
T {ac coupling} 460 590 0 0 0.15 0.15 {}
C {res.sym} 800 600 0 0 {name=R3 value="\{300k*res_scale\}"}
C {lab_pin.sym} 800 570 0 1 {name=l33 lab=vb}
C {lab_pin.sym} 800 630 0 1 {name=l34 lab=gp}
T {gate bias, about 8 ns with C1} 860 590 0 0 0.15 0.15 {}
C {res.sym} 1200 600 0 0 {name=R4 value="\{300k*res_scale\}"}
C {lab_pin.sym} 1200 570 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 1200 630 0 1 {name=l36 lab=gn}
T {gate bias} 1260 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 800 0 0 {name=N17 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=ya}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=yb}
C {lab_pin.sym} 20 830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=vss}
T {1 fin: ya and yb cross together, 2 fins broke the ff op} 60 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 800 0 0 {name=N18 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 770 0 1 {name=l41 lab=ya}
C {lab_pin.sym} 380 800 0 0 {name=l42 lab=yb}
C {lab_pin.sym} 420 830 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l44 lab=vdd}
T {keeper} 460 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 800 0 0 {name=N19 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 770 0 1 {name=l45 lab=yb}
C {lab_pin.sym} 780 800 0 0 {name=l46 lab=ya}
C {lab_pin.sym} 820 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l48 lab=vss}
T {keeper} 860 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 800 0 0 {name=N20 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 770 0 1 {name=l49 lab=yb}
C {lab_pin.sym} 1180 800 0 0 {name=l50 lab=ya}
C {lab_pin.sym} 1220 830 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l52 lab=vdd}
T {keeper} 1260 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=N15 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 20 970 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l54 lab=trim}
C {lab_pin.sym} 20 1030 0 1 {name=l55 lab=trimf}
C {lab_pin.sym} 20 1000 0 1 {name=l56 lab=vss}
T {follower, so trim sees only a gate} 60 990 0 0 0.15 0.15 {}
C {res.sym} 400 1000 0 0 {name=R7 value="\{300k*res_scale\}"}
C {lab_pin.sym} 400 970 0 1 {name=l57 lab=trimf}
C {lab_pin.sym} 400 1030 0 1 {name=l58 lab=vss}
T {follower bias} 460 990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1000 0 0 {name=N16 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 820 970 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l60 lab=vb}
C {lab_pin.sym} 820 1030 0 1 {name=l61 lab=vbf}
C {lab_pin.sym} 820 1000 0 1 {name=l62 lab=vss}
T {matches N15, so 50% falls near trim = vb} 860 990 0 0 0.15 0.15 {}
C {res.sym} 1200 1000 0 0 {name=R8 value="\{300k*res_scale\}"}
C {lab_pin.sym} 1200 970 0 1 {name=l63 lab=vbf}
C {lab_pin.sym} 1200 1030 0 1 {name=l64 lab=vss}
T {follower bias} 1260 990 0 0 0.15 0.15 {}
C {res.sym} 0 1200 0 0 {name=R5 value="\{360k*res_scale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l65 lab=trimf}
C {lab_pin.sym} 0 1230 0 1 {name=l66 lab=gp}
T {moves the inp gate by 0.45 of trim - vb} 60 1190 0 0 0.15 0.15 {}
C {res.sym} 400 1200 0 0 {name=R6 value="\{360k*res_scale\}"}
C {lab_pin.sym} 400 1170 0 1 {name=l67 lab=vbf}
C {lab_pin.sym} 400 1230 0 1 {name=l68 lab=gn}
T {matches R5 so both gates see the same source} 460 1190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1200 0 0 {name=N7 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 1170 0 1 {name=l69 lab=ya}
C {lab_pin.sym} 780 1200 0 0 {name=l70 lab=xa}
C {lab_pin.sym} 820 1230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l72 lab=vss}
T {squares xa, light load on it} 860 1190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1200 0 0 {name=N8 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1220 1170 0 1 {name=l73 lab=ya}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=xa}
C {lab_pin.sym} 1220 1230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l76 lab=vdd}
T {squares xa} 1260 1190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1400 0 0 {name=N9 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1370 0 1 {name=l77 lab=yb}
C {lab_pin.sym} -20 1400 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 20 1430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l80 lab=vss}
T {same as N7} 60 1390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 1400 0 0 {name=N10 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 420 1370 0 1 {name=l81 lab=yb}
C {lab_pin.sym} 380 1400 0 0 {name=l82 lab=xb}
C {lab_pin.sym} 420 1430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 420 1400 0 1 {name=l84 lab=vdd}
T {same as N8} 460 1390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1400 0 0 {name=N11 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 820 1370 0 1 {name=l85 lab=ck}
C {lab_pin.sym} 780 1400 0 0 {name=l86 lab=yb}
C {lab_pin.sym} 820 1430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l88 lab=vss}
T {16 fins: under 15 ps into a stage at ss} 860 1390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1400 0 0 {name=N12 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1220 1370 0 1 {name=l89 lab=ck}
C {lab_pin.sym} 1180 1400 0 0 {name=l90 lab=yb}
C {lab_pin.sym} 1220 1430 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 1400 0 1 {name=l92 lab=vdd}
T {driver pull-up} 1260 1390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1600 0 0 {name=N13 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 1570 0 1 {name=l93 lab=ckb}
C {lab_pin.sym} -20 1600 0 0 {name=l94 lab=ya}
C {lab_pin.sym} 20 1630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l96 lab=vss}
T {same as N11, so ck and ckb match} 60 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 1600 0 0 {name=N14 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 420 1570 0 1 {name=l97 lab=ckb}
C {lab_pin.sym} 380 1600 0 0 {name=l98 lab=ya}
C {lab_pin.sym} 420 1630 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 420 1600 0 1 {name=l100 lab=vdd}
T {same as N12} 460 1590 0 0 0.15 0.15 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=trim}
C {opin.sym} -400 -110 0 0 {name=p4 lab=ck}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ckb}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vss}
