v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 30 0 0 {name=p2 lab=fb}
C {ipin.sym} -300 60 0 0 {name=p3 lab=en_ref}
C {ipin.sym} -300 90 0 0 {name=p4 lab=en_fb}
C {opin.sym} -300 120 0 0 {name=p5 lab=up}
C {opin.sym} -300 150 0 0 {name=p6 lab=upb}
C {opin.sym} -300 180 0 0 {name=p7 lab=dn}
C {opin.sym} -300 210 0 0 {name=p8 lab=dnb}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb_ref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: enable is static} 100 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 0 0 0 {name=N2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=enb_ref}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=en_ref}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {1 fin: enable is static} 520 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=a1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=enb_ref}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {2 fins: precharge within half a period} 940 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=b1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=a1}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {2 fins: precharge within half a period} 1360 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 180 0 0 {name=N5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=xup}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=vdd}
T {2 fins: precharge within half a period} 100 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 180 0 0 {name=N6 model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 440 150 0 1 {name=l21 lab=xup}
C {lab_pin.sym} 400 180 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 440 210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 440 180 0 1 {name=l24 lab=vss}
T {2 fins rvt: part of the overlap delay} 520 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 180 0 0 {name=N7 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 150 0 1 {name=l25 lab=xup}
C {lab_pin.sym} 820 180 0 0 {name=l26 lab=enb_ref}
C {lab_pin.sym} 860 210 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 860 180 0 1 {name=l28 lab=vss}
T {1 fin: static clear} 940 170 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 180 0 0 {name=N8 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1280 150 0 1 {name=l29 lab=yup}
C {lab_pin.sym} 1240 180 0 0 {name=l30 lab=xup}
C {lab_pin.sym} 1280 210 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1280 180 0 1 {name=l32 lab=vdd}
T {2 fins: reset edge of the output} 1360 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 360 0 0 {name=N9 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=yup}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=xup}
C {lab_pin.sym} 20 390 0 1 {name=l35 lab=c1}
C {lab_pin.sym} 20 360 0 1 {name=l36 lab=vss}
T {3 fins: set edge, stacked} 100 350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 360 0 0 {name=N10 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 440 330 0 1 {name=l37 lab=c1}
C {lab_pin.sym} 400 360 0 0 {name=l38 lab=ref}
C {lab_pin.sym} 440 390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 440 360 0 1 {name=l40 lab=vss}
T {3 fins: set edge, stacked} 520 350 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 360 0 0 {name=N11 model=pmos_lvt l=21n nfin=7}
C {lab_pin.sym} 860 330 0 1 {name=l41 lab=upx}
C {lab_pin.sym} 820 360 0 0 {name=l42 lab=yup}
C {lab_pin.sym} 860 390 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 860 360 0 1 {name=l44 lab=vdd}
T {7 fins: scaled with the 20-fin up switches} 940 350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 360 0 0 {name=N12 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1280 330 0 1 {name=l45 lab=upx}
C {lab_pin.sym} 1240 360 0 0 {name=l46 lab=yup}
C {lab_pin.sym} 1280 390 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 360 0 1 {name=l48 lab=vss}
T {6 fins: falling edge trimmed for zero net charge at zero offset} 1360 350 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 540 0 0 {name=N13 model=pmos_lvt l=21n nfin=7}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=upb}
C {lab_pin.sym} -20 540 0 0 {name=l50 lab=upx}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l52 lab=vdd}
T {7 fins: drives the 20-fin main up switch} 100 530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 540 0 0 {name=N14 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 440 510 0 1 {name=l53 lab=upb}
C {lab_pin.sym} 400 540 0 0 {name=l54 lab=upx}
C {lab_pin.sym} 440 570 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 540 0 1 {name=l56 lab=vss}
T {6 fins: falling edge trimmed for zero net charge at zero offset} 520 530 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 540 0 0 {name=N15 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 510 0 1 {name=l57 lab=enb_fb}
C {lab_pin.sym} 820 540 0 0 {name=l58 lab=en_fb}
C {lab_pin.sym} 860 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 860 540 0 1 {name=l60 lab=vdd}
T {1 fin: enable is static} 940 530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 540 0 0 {name=N16 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 510 0 1 {name=l61 lab=enb_fb}
C {lab_pin.sym} 1240 540 0 0 {name=l62 lab=en_fb}
C {lab_pin.sym} 1280 570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 540 0 1 {name=l64 lab=vss}
T {1 fin: enable is static} 1360 530 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 720 0 0 {name=N17 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=a2}
C {lab_pin.sym} -20 720 0 0 {name=l66 lab=enb_fb}
C {lab_pin.sym} 20 750 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l68 lab=vdd}
T {2 fins: precharge within half a period} 100 710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 720 0 0 {name=N18 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 440 690 0 1 {name=l69 lab=b2}
C {lab_pin.sym} 400 720 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 440 750 0 1 {name=l71 lab=a2}
C {lab_pin.sym} 440 720 0 1 {name=l72 lab=vdd}
T {2 fins: precharge within half a period} 520 710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 720 0 0 {name=N19 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 860 690 0 1 {name=l73 lab=xdn}
C {lab_pin.sym} 820 720 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 860 750 0 1 {name=l75 lab=b2}
C {lab_pin.sym} 860 720 0 1 {name=l76 lab=vdd}
T {2 fins: precharge within half a period} 940 710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 720 0 0 {name=N20 model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 1280 690 0 1 {name=l77 lab=xdn}
C {lab_pin.sym} 1240 720 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 1280 750 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1280 720 0 1 {name=l80 lab=vss}
T {2 fins rvt: part of the overlap delay} 1360 710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N21 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l81 lab=xdn}
C {lab_pin.sym} -20 900 0 0 {name=l82 lab=enb_fb}
C {lab_pin.sym} 20 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l84 lab=vss}
T {1 fin: static clear} 100 890 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 900 0 0 {name=N22 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 440 870 0 1 {name=l85 lab=ydn}
C {lab_pin.sym} 400 900 0 0 {name=l86 lab=xdn}
C {lab_pin.sym} 440 930 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 440 900 0 1 {name=l88 lab=vdd}
T {2 fins: reset edge of the output} 520 890 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 900 0 0 {name=N23 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 860 870 0 1 {name=l89 lab=ydn}
C {lab_pin.sym} 820 900 0 0 {name=l90 lab=xdn}
C {lab_pin.sym} 860 930 0 1 {name=l91 lab=c2}
C {lab_pin.sym} 860 900 0 1 {name=l92 lab=vss}
T {3 fins: set edge, stacked} 940 890 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 900 0 0 {name=N24 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1280 870 0 1 {name=l93 lab=c2}
C {lab_pin.sym} 1240 900 0 0 {name=l94 lab=fb}
C {lab_pin.sym} 1280 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=l96 lab=vss}
T {3 fins: set edge, stacked} 1360 890 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1080 0 0 {name=N25 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 1050 0 1 {name=l97 lab=dnx}
C {lab_pin.sym} -20 1080 0 0 {name=l98 lab=ydn}
C {lab_pin.sym} 20 1110 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1080 0 1 {name=l100 lab=vdd}
T {3 fins: drives the pass gate and the second inverter} 100 1070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1080 0 0 {name=N26 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 440 1050 0 1 {name=l101 lab=dnx}
C {lab_pin.sym} 400 1080 0 0 {name=l102 lab=ydn}
C {lab_pin.sym} 440 1110 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1080 0 1 {name=l104 lab=vss}
T {2 fins: drives the pass gate and the second inverter} 520 1070 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 1080 0 0 {name=N27 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 860 1050 0 1 {name=l105 lab=dnb}
C {lab_pin.sym} 820 1080 0 0 {name=l106 lab=dnx}
C {lab_pin.sym} 860 1110 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 1080 0 1 {name=l108 lab=vdd}
T {3 fins: drives one pump switch gate} 940 1070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1080 0 0 {name=N28 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1280 1050 0 1 {name=l109 lab=dnb}
C {lab_pin.sym} 1240 1080 0 0 {name=l110 lab=dnx}
C {lab_pin.sym} 1280 1110 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1280 1080 0 1 {name=l112 lab=vss}
T {2 fins: drives one pump switch gate} 1360 1070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1260 0 0 {name=N29 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1230 0 1 {name=l113 lab=up}
C {lab_pin.sym} -20 1260 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 20 1290 0 1 {name=l115 lab=upx}
C {lab_pin.sym} 20 1260 0 1 {name=l116 lab=vss}
T {1 fin: on the 20-fin dump switch up lags upb by 5 to 6 ps at tt} 100 1250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 1260 0 0 {name=N30 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 1230 0 1 {name=l117 lab=up}
C {lab_pin.sym} 400 1260 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 440 1290 0 1 {name=l119 lab=upx}
C {lab_pin.sym} 440 1260 0 1 {name=l120 lab=vdd}
T {1 fin: on the 20-fin dump switch up lags upb by 5 to 6 ps at tt} 520 1250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 1260 0 0 {name=N31 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 1230 0 1 {name=l121 lab=dn}
C {lab_pin.sym} 820 1260 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 860 1290 0 1 {name=l123 lab=dnx}
C {lab_pin.sym} 860 1260 0 1 {name=l124 lab=vss}
T {1 fin: delay matches the inverter to dnb} 940 1250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 1260 0 0 {name=N32 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 1230 0 1 {name=l125 lab=dn}
C {lab_pin.sym} 1240 1260 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1280 1290 0 1 {name=l127 lab=dnx}
C {lab_pin.sym} 1280 1260 0 1 {name=l128 lab=vdd}
T {1 fin: delay matches the inverter to dnb} 1360 1250 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1440 0 0 {name=N33 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 20 1410 0 1 {name=l129 lab=rstp}
C {lab_pin.sym} -20 1440 0 0 {name=l130 lab=yup}
C {lab_pin.sym} 20 1470 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l132 lab=vdd}
T {2 fins: series pair sets the overlap} 100 1430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 1440 0 0 {name=N34 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 440 1410 0 1 {name=l133 lab=rst}
C {lab_pin.sym} 400 1440 0 0 {name=l134 lab=ydn}
C {lab_pin.sym} 440 1470 0 1 {name=l135 lab=rstp}
C {lab_pin.sym} 440 1440 0 1 {name=l136 lab=vdd}
T {2 fins: series pair sets the overlap} 520 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 1440 0 0 {name=N35 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 1410 0 1 {name=l137 lab=rst}
C {lab_pin.sym} 820 1440 0 0 {name=l138 lab=yup}
C {lab_pin.sym} 860 1470 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 860 1440 0 1 {name=l140 lab=vss}
T {1 fin: reset release} 940 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1440 0 0 {name=N36 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 1410 0 1 {name=l141 lab=rst}
C {lab_pin.sym} 1240 1440 0 0 {name=l142 lab=ydn}
C {lab_pin.sym} 1280 1470 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1280 1440 0 1 {name=l144 lab=vss}
T {1 fin: reset release} 1360 1430 0 0 0.15 0.15 {}
