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
C {ipin.sym} -300 180 0 0 {name=p7 lab=force_mid}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=42n nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dsrc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbcp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {16 fins, 42 nm: four times the bias diode} 100 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 0 0 0 {name=N2 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=dsrc}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {8 fins slvt: small drop at 0.2 V} 520 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 0 0 0 {name=N3 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=dump}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=dnb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=dsrc}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {16 fins, twice N2: trims the down charge at mid-window and the top, which centres the zero-charge offset} 940 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 0 0 0 {name=N4 model=pmos_slvt l=42n nfin=48}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=usrc}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbup}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {48 fins slvt: wide for headroom at the window top, where it is just short of saturation at ss} 1360 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 180 0 0 {name=N5 model=pmos_slvt l=21n nfin=20}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=usrc}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=vdd}
T {20 fins slvt: 2.5 times N2, to narrow the zero-charge offset's spread over the window} 100 170 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 180 0 0 {name=N6 model=pmos_slvt l=21n nfin=20}
C {lab_pin.sym} 440 150 0 1 {name=l21 lab=dump}
C {lab_pin.sym} 400 180 0 0 {name=l22 lab=up}
C {lab_pin.sym} 440 210 0 1 {name=l23 lab=usrc}
C {lab_pin.sym} 440 180 0 1 {name=l24 lab=vdd}
T {20 fins: idle up current into the dump node, same as the main switch} 520 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 180 0 0 {name=N7 model=nmos_rvt l=42n nfin=4}
C {lab_pin.sym} 860 150 0 1 {name=l25 lab=rsrcn}
C {lab_pin.sym} 820 180 0 0 {name=l26 lab=vbcp}
C {lab_pin.sym} 860 210 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 860 180 0 1 {name=l28 lab=vss}
T {4 fins: quarter-scale down source} 940 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 180 0 0 {name=N8 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1280 150 0 1 {name=l29 lab=rep}
C {lab_pin.sym} 1240 180 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1280 210 0 1 {name=l31 lab=rsrcn}
C {lab_pin.sym} 1280 180 0 1 {name=l32 lab=vss}
T {2 fins slvt: the closed down switch at the replica's 1/4 scale} 1360 170 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 360 0 0 {name=N9 model=pmos_slvt l=21n nfin=5}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=rep}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l35 lab=rsrcp}
C {lab_pin.sym} 20 360 0 1 {name=l36 lab=vdd}
T {5 fins slvt: the closed up switch at the replica's 1/4 scale} 100 350 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 360 0 0 {name=N10 model=pmos_slvt l=42n nfin=12}
C {lab_pin.sym} 440 330 0 1 {name=l37 lab=rsrcp}
C {lab_pin.sym} 400 360 0 0 {name=l38 lab=vbup}
C {lab_pin.sym} 440 390 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 440 360 0 1 {name=l40 lab=vdd}
T {12 fins slvt: quarter-scale up source} 520 350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 360 0 0 {name=N11 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 860 330 0 1 {name=l41 lab=amid}
C {lab_pin.sym} 820 360 0 0 {name=l42 lab=rep}
C {lab_pin.sym} 860 390 0 1 {name=l43 lab=atail}
C {lab_pin.sym} 860 360 0 1 {name=l44 lab=vss}
T {64 fins slvt: deep weak inversion, so the tail stays saturated at 0.2 V} 940 350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 360 0 0 {name=N12 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1280 330 0 1 {name=l45 lab=vbup}
C {lab_pin.sym} 1240 360 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 1280 390 0 1 {name=l47 lab=atail}
C {lab_pin.sym} 1280 360 0 1 {name=l48 lab=vss}
T {64 fins slvt: deep weak inversion, so the tail stays saturated at 0.2 V} 1360 350 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 540 0 0 {name=N13 model=pmos_slvt l=42n nfin=4}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=amid}
C {lab_pin.sym} -20 540 0 0 {name=l50 lab=amid}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l52 lab=vdd}
T {4 fins slvt: mirror load, low drop at the top} 100 530 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 540 0 0 {name=N14 model=pmos_slvt l=42n nfin=4}
C {lab_pin.sym} 440 510 0 1 {name=l53 lab=vbup}
C {lab_pin.sym} 400 540 0 0 {name=l54 lab=amid}
C {lab_pin.sym} 440 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 540 0 1 {name=l56 lab=vdd}
T {4 fins slvt: mirror load, low drop at the top} 520 530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 540 0 0 {name=N15 model=nmos_rvt l=42n nfin=1}
C {lab_pin.sym} 860 510 0 1 {name=l57 lab=atail}
C {lab_pin.sym} 820 540 0 0 {name=l58 lab=vbcp}
C {lab_pin.sym} 860 570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 540 0 1 {name=l60 lab=vss}
T {1 fin: a quarter of the bias diode, small for a low input Vgs} 940 530 0 0 0.15 0.15 {}
C {capa.sym} 1260 540 0 0 {name=C1 value="\{200f*cap_scale\}"}
C {lab_pin.sym} 1260 510 0 0 {name=l61 lab=vbup}
C {lab_pin.sym} 1260 570 0 0 {name=l62 lab=vdd}
T {dominant pole of the replica loop, holds the up gate against switch kicks} 1300 530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 720 0 0 {name=N16 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=bmid}
C {lab_pin.sym} -20 720 0 0 {name=l64 lab=dump}
C {lab_pin.sym} 20 750 0 1 {name=l65 lab=btail}
C {lab_pin.sym} 20 720 0 1 {name=l66 lab=vss}
T {128 fins slvt: deep weak inversion, so the tail stays saturated at 0.2 V} 100 710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 720 0 0 {name=N17 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 440 690 0 1 {name=l67 lab=bout}
C {lab_pin.sym} 400 720 0 0 {name=l68 lab=vctrl}
C {lab_pin.sym} 440 750 0 1 {name=l69 lab=btail}
C {lab_pin.sym} 440 720 0 1 {name=l70 lab=vss}
T {128 fins slvt: matches the feedback side} 520 710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 720 0 0 {name=N18 model=pmos_slvt l=42n nfin=8}
C {lab_pin.sym} 860 690 0 1 {name=l71 lab=bmid}
C {lab_pin.sym} 820 720 0 0 {name=l72 lab=bmid}
C {lab_pin.sym} 860 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860 720 0 1 {name=l74 lab=vdd}
T {8 fins slvt, 42 nm: mirror load, sets the level that N19 and N29 copy} 940 710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 720 0 0 {name=N19 model=pmos_slvt l=42n nfin=8}
C {lab_pin.sym} 1280 690 0 1 {name=l75 lab=bout}
C {lab_pin.sym} 1240 720 0 0 {name=l76 lab=bmid}
C {lab_pin.sym} 1280 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1280 720 0 1 {name=l78 lab=vdd}
T {8 fins slvt, 42 nm: same as N18, so bout sits at bmid when the pair is balanced} 1360 710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N20 model=nmos_rvt l=42n nfin=4}
C {lab_pin.sym} 20 870 0 1 {name=l79 lab=btail}
C {lab_pin.sym} -20 900 0 0 {name=l80 lab=vbcp}
C {lab_pin.sym} 20 930 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l82 lab=vss}
T {4 fins: the bias diode's current, a quarter of the pump's} 100 890 0 0 0.15 0.15 {}
C {capa.sym} 420 900 0 0 {name=C2 value="\{500f*cap_scale\}"}
C {lab_pin.sym} 420 870 0 0 {name=l83 lab=dump}
C {lab_pin.sym} 420 930 0 0 {name=l84 lab=vss}
T {absorbs the idle current while one side pumps, and is the follower's dominant pole} 460 890 0 0 0.15 0.15 {}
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
C {asap7/pfet.sym} 0 1080 0 0 {name=N23 model=pmos_rvt l=21n nfin=16}
C {lab_pin.sym} 20 1050 0 1 {name=l93 lab=ftop}
C {lab_pin.sym} -20 1080 0 0 {name=l94 lab=forceb}
C {lab_pin.sym} 20 1110 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1080 0 1 {name=l96 lab=vdd}
T {16 fins rvt: small against the 4.6 kohm resistor, and rvt so the idle divider leaks little into vctrl at ss} 100 1070 0 0 0.15 0.15 {}
C {res.sym} 420 1080 0 0 {name=R1 value="\{4.6k*res_scale\}"}
C {lab_pin.sym} 420 1050 0 0 {name=l97 lab=ftop}
C {lab_pin.sym} 420 1110 0 0 {name=l98 lab=vctrl}
T {top of the window divider} 460 1070 0 0 0.15 0.15 {}
C {res.sym} 840 1080 0 0 {name=R2 value="\{12k*res_scale\}"}
C {lab_pin.sym} 840 1050 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 840 1110 0 0 {name=l100 lab=fbot}
T {bottom of the window divider} 880 1070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1080 0 0 {name=N24 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 1280 1050 0 1 {name=l101 lab=fbot}
C {lab_pin.sym} 1240 1080 0 0 {name=l102 lab=force_top}
C {lab_pin.sym} 1280 1110 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1280 1080 0 1 {name=l104 lab=vss}
T {8 fins rvt: small against the 12 kohm resistor, low leakage} 1360 1070 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1260 0 0 {name=N25 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1230 0 1 {name=l105 lab=midb}
C {lab_pin.sym} -20 1260 0 0 {name=l106 lab=force_mid}
C {lab_pin.sym} 20 1290 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1260 0 1 {name=l108 lab=vdd}
T {1 fin: static control} 100 1250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1260 0 0 {name=N26 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 1230 0 1 {name=l109 lab=midb}
C {lab_pin.sym} 400 1260 0 0 {name=l110 lab=force_mid}
C {lab_pin.sym} 440 1290 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 440 1260 0 1 {name=l112 lab=vss}
T {1 fin: static control} 520 1250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 1260 0 0 {name=N27 model=pmos_rvt l=21n nfin=16}
C {lab_pin.sym} 860 1230 0 1 {name=l113 lab=mtop}
C {lab_pin.sym} 820 1260 0 0 {name=l114 lab=midb}
C {lab_pin.sym} 860 1290 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 860 1260 0 1 {name=l116 lab=vdd}
T {16 fins rvt: same switch as the top divider's} 940 1250 0 0 0.15 0.15 {}
C {res.sym} 1260 1260 0 0 {name=R3 value="\{8k*res_scale\}"}
C {lab_pin.sym} 1260 1230 0 0 {name=l117 lab=mtop}
C {lab_pin.sym} 1260 1290 0 0 {name=l118 lab=vctrl}
T {equal halves: vctrl at vdd/2} 1300 1250 0 0 0.15 0.15 {}
C {res.sym} 0 1440 0 0 {name=R4 value="\{8k*res_scale\}"}
C {lab_pin.sym} 0 1410 0 0 {name=l119 lab=vctrl}
C {lab_pin.sym} 0 1470 0 0 {name=l120 lab=mbot}
T {equal halves: vctrl at vdd/2} 40 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1440 0 0 {name=N28 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 440 1410 0 1 {name=l121 lab=mbot}
C {lab_pin.sym} 400 1440 0 0 {name=l122 lab=force_mid}
C {lab_pin.sym} 440 1470 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 440 1440 0 1 {name=l124 lab=vss}
T {8 fins rvt: same switch as the top divider's} 520 1430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 1440 0 0 {name=N29 model=pmos_slvt l=42n nfin=16}
C {lab_pin.sym} 860 1410 0 1 {name=l125 lab=dump}
C {lab_pin.sym} 820 1440 0 0 {name=l126 lab=bout}
C {lab_pin.sym} 860 1470 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 860 1440 0 1 {name=l128 lab=vdd}
T {16 fins slvt, 42 nm: twice N18 at twice its current, so bout equals bmid and both input drains match} 940 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1440 0 0 {name=N30 model=nmos_rvt l=42n nfin=4}
C {lab_pin.sym} 1280 1410 0 1 {name=l129 lab=dump}
C {lab_pin.sym} 1240 1440 0 0 {name=l130 lab=vbcp}
C {lab_pin.sym} 1280 1470 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1280 1440 0 1 {name=l132 lab=vss}
T {4 fins: the tail's current, so N29 carries twice N18's} 1360 1430 0 0 0.15 0.15 {}
C {res.sym} 0 1620 0 0 {name=R5 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1590 0 0 {name=l133 lab=bout}
C {lab_pin.sym} 0 1650 0 0 {name=l134 lab=bmid}
T {idle when balanced, and lowers the first stage's gain so the follower loop stays damped} 40 1610 0 0 0.15 0.15 {}
