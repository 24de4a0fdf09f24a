v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ck}
C {opin.sym} -400 -270 0 0 {name=p2 lab=clk625}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=m1a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: 5 GHz stage, lvt for ss} 60 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 0 0 0 {name=N2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=m1a}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {1 fin: input latch} 480 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {1 fin: input latch} 900 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=y1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {1 fin: precharge} 1320 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 220 0 0 {name=N5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=y1}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=m1b}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {1 fin: evaluate} 60 210 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 220 0 0 {name=N6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 440 190 0 1 {name=l21 lab=m1b}
C {lab_pin.sym} 400 220 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 440 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l24 lab=vss}
T {1 fin: evaluate foot} 480 210 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 220 0 0 {name=N7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 190 0 1 {name=l25 lab=q1}
C {lab_pin.sym} 820 220 0 0 {name=l26 lab=y1}
C {lab_pin.sym} 860 250 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l28 lab=vdd}
T {1 fin: output pull-up} 900 210 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 220 0 0 {name=N8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1280 190 0 1 {name=l29 lab=q1}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1280 250 0 1 {name=l31 lab=m1c}
C {lab_pin.sym} 1280 220 0 1 {name=l32 lab=vss}
T {1 fin: output stack} 1320 210 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 440 0 0 {name=N9 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=m1c}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=y1}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {1 fin: output stack} 60 430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 440 0 0 {name=N10 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 410 0 1 {name=l37 lab=m2a}
C {lab_pin.sym} 400 440 0 0 {name=l38 lab=q2}
C {lab_pin.sym} 440 470 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l40 lab=vdd}
T {1 fin: slower stage, rvt} 480 430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 440 0 0 {name=N11 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 410 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 820 440 0 0 {name=l42 lab=q1}
C {lab_pin.sym} 860 470 0 1 {name=l43 lab=m2a}
C {lab_pin.sym} 860 440 0 1 {name=l44 lab=vdd}
T {1 fin: input latch} 900 430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 440 0 0 {name=N12 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 410 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 1240 440 0 0 {name=l46 lab=q2}
C {lab_pin.sym} 1280 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l48 lab=vss}
T {1 fin: input latch} 1320 430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 660 0 0 {name=N13 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=y2}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vdd}
T {1 fin: precharge} 60 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 660 0 0 {name=N14 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 630 0 1 {name=l53 lab=y2}
C {lab_pin.sym} 400 660 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 440 690 0 1 {name=l55 lab=m2b}
C {lab_pin.sym} 440 660 0 1 {name=l56 lab=vss}
T {1 fin: evaluate} 480 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 660 0 0 {name=N15 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 630 0 1 {name=l57 lab=m2b}
C {lab_pin.sym} 820 660 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 860 690 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l60 lab=vss}
T {1 fin: evaluate foot} 900 650 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 660 0 0 {name=N16 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 630 0 1 {name=l61 lab=q2}
C {lab_pin.sym} 1240 660 0 0 {name=l62 lab=y2}
C {lab_pin.sym} 1280 690 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 660 0 1 {name=l64 lab=vdd}
T {1 fin: output pull-up} 1320 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 880 0 0 {name=N17 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 850 0 1 {name=l65 lab=q2}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 20 910 0 1 {name=l67 lab=m2c}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=vss}
T {1 fin: output stack} 60 870 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 880 0 0 {name=N18 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 850 0 1 {name=l69 lab=m2c}
C {lab_pin.sym} 400 880 0 0 {name=l70 lab=y2}
C {lab_pin.sym} 440 910 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l72 lab=vss}
T {1 fin: output stack} 480 870 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 880 0 0 {name=N19 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 850 0 1 {name=l73 lab=m3a}
C {lab_pin.sym} 820 880 0 0 {name=l74 lab=q3}
C {lab_pin.sym} 860 910 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l76 lab=vdd}
T {1 fin: slower stage, rvt} 900 870 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 880 0 0 {name=N20 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 850 0 1 {name=l77 lab=x3}
C {lab_pin.sym} 1240 880 0 0 {name=l78 lab=q2}
C {lab_pin.sym} 1280 910 0 1 {name=l79 lab=m3a}
C {lab_pin.sym} 1280 880 0 1 {name=l80 lab=vdd}
T {1 fin: input latch} 1320 870 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1100 0 0 {name=N21 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1070 0 1 {name=l81 lab=x3}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=q3}
C {lab_pin.sym} 20 1130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l84 lab=vss}
T {1 fin: input latch} 60 1090 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 1100 0 0 {name=N22 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 1070 0 1 {name=l85 lab=y3}
C {lab_pin.sym} 400 1100 0 0 {name=l86 lab=q2}
C {lab_pin.sym} 440 1130 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l88 lab=vdd}
T {1 fin: precharge} 480 1090 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 1100 0 0 {name=N23 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 1070 0 1 {name=l89 lab=y3}
C {lab_pin.sym} 820 1100 0 0 {name=l90 lab=x3}
C {lab_pin.sym} 860 1130 0 1 {name=l91 lab=m3b}
C {lab_pin.sym} 860 1100 0 1 {name=l92 lab=vss}
T {1 fin: evaluate} 900 1090 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1100 0 0 {name=N24 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 1070 0 1 {name=l93 lab=m3b}
C {lab_pin.sym} 1240 1100 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 1280 1130 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1280 1100 0 1 {name=l96 lab=vss}
T {1 fin: evaluate foot} 1320 1090 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1320 0 0 {name=N25 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1290 0 1 {name=l97 lab=q3}
C {lab_pin.sym} -20 1320 0 0 {name=l98 lab=y3}
C {lab_pin.sym} 20 1350 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l100 lab=vdd}
T {1 fin: output pull-up} 60 1310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1320 0 0 {name=N26 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 1290 0 1 {name=l101 lab=q3}
C {lab_pin.sym} 400 1320 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 440 1350 0 1 {name=l103 lab=m3c}
C {lab_pin.sym} 440 1320 0 1 {name=l104 lab=vss}
T {1 fin: output stack} 480 1310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 1320 0 0 {name=N27 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 1290 0 1 {name=l105 lab=m3c}
C {lab_pin.sym} 820 1320 0 0 {name=l106 lab=y3}
C {lab_pin.sym} 860 1350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 860 1320 0 1 {name=l108 lab=vss}
T {1 fin: output stack} 900 1310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 1320 0 0 {name=N28 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 1280 1290 0 1 {name=l109 lab=clk625}
C {lab_pin.sym} 1240 1320 0 0 {name=l110 lab=q3}
C {lab_pin.sym} 1280 1350 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 1320 0 1 {name=l112 lab=vdd}
T {2 fins: drives a kit buffer and route} 1320 1310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1540 0 0 {name=N29 model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 20 1510 0 1 {name=l113 lab=clk625}
C {lab_pin.sym} -20 1540 0 0 {name=l114 lab=q3}
C {lab_pin.sym} 20 1570 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l116 lab=vss}
T {2 fins: drives a kit buffer and route} 60 1530 0 0 0.15 0.15 {}
