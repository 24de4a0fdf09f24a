v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 30 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 60 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 90 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbcp}
C {ipin.sym} -300 150 0 0 {name=p6 lab=force_top}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=42n nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dsrc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbcp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {16 fins, 42 nm: 4x the bias diode, 40 uA} 100 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 0 0 0 {name=N2 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=dsrc}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {8 fins slvt: small drop at 0.2 V, turns on at mid-swing} 520 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 0 0 0 {name=N3 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=dump}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=dnb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=dsrc}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {8 fins: idle down current from the dump node} 940 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 0 0 0 {name=N4 model=pmos_slvt l=42n nfin=24}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=usrc}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbup}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {24 fins slvt: gate near 0.44 V, inside the amplifier range} 1360 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 180 0 0 {name=N5 model=pmos_slvt l=21n nfin=8}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=usrc}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=vdd}
T {8 fins slvt: turns on at mid-swing like the down switch} 100 170 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 180 0 0 {name=N6 model=pmos_slvt l=21n nfin=8}
C {lab_pin.sym} 440 150 0 1 {name=l21 lab=dump}
C {lab_pin.sym} 400 180 0 0 {name=l22 lab=up}
C {lab_pin.sym} 440 210 0 1 {name=l23 lab=usrc}
C {lab_pin.sym} 440 180 0 1 {name=l24 lab=vdd}
T {8 fins: idle up current into the dump node} 520 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 180 0 0 {name=N7 model=nmos_rvt l=42n nfin=4}
C {lab_pin.sym} 860 150 0 1 {name=l25 lab=rsrcn}
C {lab_pin.sym} 820 180 0 0 {name=l26 lab=vbcp}
C {lab_pin.sym} 860 210 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 860 180 0 1 {name=l28 lab=vss}
T {4 fins: quarter-scale replica, 10 uA} 940 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 180 0 0 {name=N8 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1280 150 0 1 {name=l29 lab=rep}
C {lab_pin.sym} 1240 180 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1280 210 0 1 {name=l31 lab=rsrcn}
C {lab_pin.sym} 1280 180 0 1 {name=l32 lab=vss}
T {2 fins: replica of the closed switch} 1360 170 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 360 0 0 {name=N9 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=rep}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l35 lab=rsrcp}
C {lab_pin.sym} 20 360 0 1 {name=l36 lab=vdd}
T {2 fins: replica of the closed switch} 100 350 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 360 0 0 {name=N10 model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 440 330 0 1 {name=l37 lab=rsrcp}
C {lab_pin.sym} 400 360 0 0 {name=l38 lab=vbup}
C {lab_pin.sym} 440 390 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 440 360 0 1 {name=l40 lab=vdd}
T {6 fins slvt: quarter-scale up source} 520 350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 360 0 0 {name=N11 model=nmos_rvt l=42n nfin=4}
C {lab_pin.sym} 860 330 0 1 {name=l41 lab=amid}
C {lab_pin.sym} 820 360 0 0 {name=l42 lab=rep}
C {lab_pin.sym} 860 390 0 1 {name=l43 lab=atail}
C {lab_pin.sym} 860 360 0 1 {name=l44 lab=vss}
T {4 fins rvt: weak inversion at 0.2 V, room for the output at the top} 940 350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 360 0 0 {name=N12 model=nmos_rvt l=42n nfin=4}
C {lab_pin.sym} 1280 330 0 1 {name=l45 lab=vbup}
C {lab_pin.sym} 1240 360 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 1280 390 0 1 {name=l47 lab=atail}
C {lab_pin.sym} 1280 360 0 1 {name=l48 lab=vss}
T {4 fins rvt: weak inversion at 0.2 V, room for the output at the top} 1360 350 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 540 0 0 {name=N13 model=pmos_rvt l=42n nfin=2}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=amid}
C {lab_pin.sym} -20 540 0 0 {name=l50 lab=amid}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l52 lab=vdd}
T {2 fins: mirror load} 100 530 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 540 0 0 {name=N14 model=pmos_rvt l=42n nfin=2}
C {lab_pin.sym} 440 510 0 1 {name=l53 lab=vbup}
C {lab_pin.sym} 400 540 0 0 {name=l54 lab=amid}
C {lab_pin.sym} 440 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 540 0 1 {name=l56 lab=vdd}
T {2 fins: mirror load} 520 530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 540 0 0 {name=N15 model=nmos_rvt l=42n nfin=4}
C {lab_pin.sym} 860 510 0 1 {name=l57 lab=atail}
C {lab_pin.sym} 820 540 0 0 {name=l58 lab=vbcp}
C {lab_pin.sym} 860 570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 540 0 1 {name=l60 lab=vss}
T {4 fins: 10 uA tail from the pump bias} 940 530 0 0 0.15 0.15 {}
C {capa.sym} 1260 540 0 0 {name=C1 value="\{200f*cap_scale\}"}
C {lab_pin.sym} 1260 510 0 0 {name=l61 lab=vbup}
C {lab_pin.sym} 1260 570 0 0 {name=l62 lab=vdd}
T {dominant pole of the replica loop, small enough that the up gate follows vctrl within a few ns} 1300 530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 720 0 0 {name=N16 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=bmid}
C {lab_pin.sym} -20 720 0 0 {name=l64 lab=vctrl}
C {lab_pin.sym} 20 750 0 1 {name=l65 lab=btail}
C {lab_pin.sym} 20 720 0 1 {name=l66 lab=vss}
T {8 fins lvt: keeps the tail saturated at 0.35 V} 100 710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 720 0 0 {name=N17 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 440 690 0 1 {name=l67 lab=dump}
C {lab_pin.sym} 400 720 0 0 {name=l68 lab=dump}
C {lab_pin.sym} 440 750 0 1 {name=l69 lab=btail}
C {lab_pin.sym} 440 720 0 1 {name=l70 lab=vss}
T {8 fins lvt: follower output, about 3 kohm} 520 710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 720 0 0 {name=N18 model=pmos_rvt l=42n nfin=4}
C {lab_pin.sym} 860 690 0 1 {name=l71 lab=bmid}
C {lab_pin.sym} 820 720 0 0 {name=l72 lab=bmid}
C {lab_pin.sym} 860 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860 720 0 1 {name=l74 lab=vdd}
T {4 fins: mirror load for 20 uA a side} 940 710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 720 0 0 {name=N19 model=pmos_rvt l=42n nfin=4}
C {lab_pin.sym} 1280 690 0 1 {name=l75 lab=dump}
C {lab_pin.sym} 1240 720 0 0 {name=l76 lab=bmid}
C {lab_pin.sym} 1280 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1280 720 0 1 {name=l78 lab=vdd}
T {4 fins: mirror load for 20 uA a side} 1360 710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N20 model=nmos_rvt l=42n nfin=16}
C {lab_pin.sym} 20 870 0 1 {name=l79 lab=btail}
C {lab_pin.sym} -20 900 0 0 {name=l80 lab=vbcp}
C {lab_pin.sym} 20 930 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l82 lab=vss}
T {16 fins: 40 uA tail, the dump node takes one side's idle current} 100 890 0 0 0.15 0.15 {}
C {capa.sym} 420 900 0 0 {name=C2 value="\{500f*cap_scale\}"}
C {lab_pin.sym} 420 870 0 0 {name=l83 lab=dump}
C {lab_pin.sym} 420 930 0 0 {name=l84 lab=vss}
T {absorbs the idle current while one side pumps} 460 890 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 900 0 0 {name=N21 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 870 0 1 {name=l85 lab=forceb}
C {lab_pin.sym} 820 900 0 0 {name=l86 lab=force_top}
C {lab_pin.sym} 860 930 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 860 900 0 1 {name=l88 lab=vdd}
T {1 fin: static control} 940 890 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 900 0 0 {name=N22 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 870 0 1 {name=l89 lab=forceb}
C {lab_pin.sym} 1240 900 0 0 {name=l90 lab=force_top}
C {lab_pin.sym} 1280 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=l92 lab=vss}
T {1 fin: static control} 1360 890 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1080 0 0 {name=N23 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 1050 0 1 {name=l93 lab=ftop}
C {lab_pin.sym} -20 1080 0 0 {name=l94 lab=forceb}
C {lab_pin.sym} 20 1110 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1080 0 1 {name=l96 lab=vdd}
T {8 fins: small against the 4.6 kohm resistor} 100 1070 0 0 0.15 0.15 {}
C {res.sym} 420 1080 0 0 {name=R1 value="\{4.6k*res_scale\}"}
C {lab_pin.sym} 420 1050 0 0 {name=l97 lab=ftop}
C {lab_pin.sym} 420 1110 0 0 {name=l98 lab=vctrl}
T {top of the window divider} 460 1070 0 0 0.15 0.15 {}
C {res.sym} 840 1080 0 0 {name=R2 value="\{12k*res_scale\}"}
C {lab_pin.sym} 840 1050 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 840 1110 0 0 {name=l100 lab=fbot}
T {bottom of the window divider} 880 1070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1080 0 0 {name=N24 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1280 1050 0 1 {name=l101 lab=fbot}
C {lab_pin.sym} 1240 1080 0 0 {name=l102 lab=force_top}
C {lab_pin.sym} 1280 1110 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1280 1080 0 1 {name=l104 lab=vss}
T {4 fins: small against the 12 kohm resistor} 1360 1070 0 0 0.15 0.15 {}
