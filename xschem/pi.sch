v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ph0}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=ph1}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ph2}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=ph3}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=ph4}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=ph5}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=ph6}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=ph7}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=sel_even0}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=sel_even1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=sel_odd0}
C {ipin.sym} -400 30 0 0 {name=p12 lab=sel_odd1}
C {ipin.sym} -400 60 0 0 {name=p13 lab=w0}
C {ipin.sym} -400 90 0 0 {name=p14 lab=w1}
C {ipin.sym} -400 120 0 0 {name=p15 lab=w2}
C {ipin.sym} -400 150 0 0 {name=p16 lab=w3}
C {ipin.sym} -400 180 0 0 {name=p17 lab=w4}
C {ipin.sym} -400 210 0 0 {name=p18 lab=w5}
C {ipin.sym} -400 240 0 0 {name=p19 lab=w6}
C {ipin.sym} -400 270 0 0 {name=p20 lab=w7}
C {opin.sym} -400 300 0 0 {name=p21 lab=out}
C {opin.sym} -400 330 0 0 {name=p22 lab=outb}
C {iopin.sym} -400 360 0 0 {name=p23 lab=vdd}
C {iopin.sym} -400 390 0 0 {name=p24 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=e0b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel_even0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: static select} 60 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 0 0 0 {name=N2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=e0b}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=sel_even0}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {1 fin: static select} 480 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 0 0 0 {name=N3 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=e1b}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=sel_even1}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {1 fin: static select} 900 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 0 0 0 {name=N4 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=e1b}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=sel_even1}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {1 fin: static select} 1320 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 220 0 0 {name=N5 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=sumn}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=ph0}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=eas}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 60 210 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 220 0 0 {name=N6 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 440 190 0 1 {name=l21 lab=sump}
C {lab_pin.sym} 400 220 0 0 {name=l22 lab=ph4}
C {lab_pin.sym} 440 250 0 1 {name=l23 lab=eas}
C {lab_pin.sym} 440 220 0 1 {name=l24 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 480 210 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 220 0 0 {name=N7 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 860 190 0 1 {name=l25 lab=sump}
C {lab_pin.sym} 820 220 0 0 {name=l26 lab=ph0}
C {lab_pin.sym} 860 250 0 1 {name=l27 lab=eac}
C {lab_pin.sym} 860 220 0 1 {name=l28 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 900 210 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 220 0 0 {name=N8 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 1280 190 0 1 {name=l29 lab=sumn}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=ph4}
C {lab_pin.sym} 1280 250 0 1 {name=l31 lab=eac}
C {lab_pin.sym} 1280 220 0 1 {name=l32 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 1320 210 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 440 0 0 {name=N9 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=sumn}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=ph2}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=ebs}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 60 430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 440 0 0 {name=N10 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 440 410 0 1 {name=l37 lab=sump}
C {lab_pin.sym} 400 440 0 0 {name=l38 lab=ph6}
C {lab_pin.sym} 440 470 0 1 {name=l39 lab=ebs}
C {lab_pin.sym} 440 440 0 1 {name=l40 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 480 430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 440 0 0 {name=N11 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 860 410 0 1 {name=l41 lab=sump}
C {lab_pin.sym} 820 440 0 0 {name=l42 lab=ph2}
C {lab_pin.sym} 860 470 0 1 {name=l43 lab=ebc}
C {lab_pin.sym} 860 440 0 1 {name=l44 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 900 430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 440 0 0 {name=N12 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 1280 410 0 1 {name=l45 lab=sumn}
C {lab_pin.sym} 1240 440 0 0 {name=l46 lab=ph6}
C {lab_pin.sym} 1280 470 0 1 {name=l47 lab=ebc}
C {lab_pin.sym} 1280 440 0 1 {name=l48 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 1320 430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 660 0 0 {name=N13 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=eas}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=e0b}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=es}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vss}
T {8 fins: small drop at full current} 60 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 660 0 0 {name=N14 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 440 630 0 1 {name=l53 lab=eac}
C {lab_pin.sym} 400 660 0 0 {name=l54 lab=e0b}
C {lab_pin.sym} 440 690 0 1 {name=l55 lab=ec}
C {lab_pin.sym} 440 660 0 1 {name=l56 lab=vss}
T {8 fins: small drop at full current} 480 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 660 0 0 {name=N15 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 860 630 0 1 {name=l57 lab=ebs}
C {lab_pin.sym} 820 660 0 0 {name=l58 lab=sel_even0}
C {lab_pin.sym} 860 690 0 1 {name=l59 lab=es}
C {lab_pin.sym} 860 660 0 1 {name=l60 lab=vss}
T {8 fins: small drop at full current} 900 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 660 0 0 {name=N16 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1280 630 0 1 {name=l61 lab=ebc}
C {lab_pin.sym} 1240 660 0 0 {name=l62 lab=sel_even0}
C {lab_pin.sym} 1280 690 0 1 {name=l63 lab=ec}
C {lab_pin.sym} 1280 660 0 1 {name=l64 lab=vss}
T {8 fins: small drop at full current} 1320 650 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 880 0 0 {name=N17 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 20 850 0 1 {name=l65 lab=es}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=e1b}
C {lab_pin.sym} 20 910 0 1 {name=l67 lab=et}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=vss}
T {8 fins: small drop at full current} 60 870 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 880 0 0 {name=N18 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 440 850 0 1 {name=l69 lab=ec}
C {lab_pin.sym} 400 880 0 0 {name=l70 lab=sel_even1}
C {lab_pin.sym} 440 910 0 1 {name=l71 lab=et}
C {lab_pin.sym} 440 880 0 1 {name=l72 lab=vss}
T {8 fins: small drop at full current} 480 870 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 880 0 0 {name=N19 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 850 0 1 {name=l73 lab=o0b}
C {lab_pin.sym} 820 880 0 0 {name=l74 lab=sel_odd0}
C {lab_pin.sym} 860 910 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l76 lab=vdd}
T {1 fin: static select} 900 870 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 880 0 0 {name=N20 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 850 0 1 {name=l77 lab=o0b}
C {lab_pin.sym} 1240 880 0 0 {name=l78 lab=sel_odd0}
C {lab_pin.sym} 1280 910 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l80 lab=vss}
T {1 fin: static select} 1320 870 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1100 0 0 {name=N21 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1070 0 1 {name=l81 lab=o1b}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=sel_odd1}
C {lab_pin.sym} 20 1130 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l84 lab=vdd}
T {1 fin: static select} 60 1090 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1100 0 0 {name=N22 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 1070 0 1 {name=l85 lab=o1b}
C {lab_pin.sym} 400 1100 0 0 {name=l86 lab=sel_odd1}
C {lab_pin.sym} 440 1130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l88 lab=vss}
T {1 fin: static select} 480 1090 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 1100 0 0 {name=N23 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 860 1070 0 1 {name=l89 lab=sumn}
C {lab_pin.sym} 820 1100 0 0 {name=l90 lab=ph1}
C {lab_pin.sym} 860 1130 0 1 {name=l91 lab=oas}
C {lab_pin.sym} 860 1100 0 1 {name=l92 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 900 1090 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1100 0 0 {name=N24 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 1280 1070 0 1 {name=l93 lab=sump}
C {lab_pin.sym} 1240 1100 0 0 {name=l94 lab=ph5}
C {lab_pin.sym} 1280 1130 0 1 {name=l95 lab=oas}
C {lab_pin.sym} 1280 1100 0 1 {name=l96 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 1320 1090 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1320 0 0 {name=N25 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 20 1290 0 1 {name=l97 lab=sump}
C {lab_pin.sym} -20 1320 0 0 {name=l98 lab=ph1}
C {lab_pin.sym} 20 1350 0 1 {name=l99 lab=oac}
C {lab_pin.sym} 20 1320 0 1 {name=l100 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 60 1310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1320 0 0 {name=N26 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 440 1290 0 1 {name=l101 lab=sumn}
C {lab_pin.sym} 400 1320 0 0 {name=l102 lab=ph5}
C {lab_pin.sym} 440 1350 0 1 {name=l103 lab=oac}
C {lab_pin.sym} 440 1320 0 1 {name=l104 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 480 1310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 1320 0 0 {name=N27 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 860 1290 0 1 {name=l105 lab=sumn}
C {lab_pin.sym} 820 1320 0 0 {name=l106 lab=ph3}
C {lab_pin.sym} 860 1350 0 1 {name=l107 lab=obs}
C {lab_pin.sym} 860 1320 0 1 {name=l108 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 900 1310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1320 0 0 {name=N28 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 1280 1290 0 1 {name=l109 lab=sump}
C {lab_pin.sym} 1240 1320 0 0 {name=l110 lab=ph7}
C {lab_pin.sym} 1280 1350 0 1 {name=l111 lab=obs}
C {lab_pin.sym} 1280 1320 0 1 {name=l112 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 1320 1310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1540 0 0 {name=N29 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 20 1510 0 1 {name=l113 lab=sump}
C {lab_pin.sym} -20 1540 0 0 {name=l114 lab=ph3}
C {lab_pin.sym} 20 1570 0 1 {name=l115 lab=obc}
C {lab_pin.sym} 20 1540 0 1 {name=l116 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 60 1530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1540 0 0 {name=N30 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 440 1510 0 1 {name=l117 lab=sumn}
C {lab_pin.sym} 400 1540 0 0 {name=l118 lab=ph7}
C {lab_pin.sym} 440 1570 0 1 {name=l119 lab=obc}
C {lab_pin.sym} 440 1540 0 1 {name=l120 lab=vss}
T {6 fins: every tap drives one straight and one crossed gate} 480 1530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 1540 0 0 {name=N31 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 860 1510 0 1 {name=l121 lab=oas}
C {lab_pin.sym} 820 1540 0 0 {name=l122 lab=o0b}
C {lab_pin.sym} 860 1570 0 1 {name=l123 lab=os}
C {lab_pin.sym} 860 1540 0 1 {name=l124 lab=vss}
T {8 fins: small drop at full current} 900 1530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1540 0 0 {name=N32 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1280 1510 0 1 {name=l125 lab=oac}
C {lab_pin.sym} 1240 1540 0 0 {name=l126 lab=o0b}
C {lab_pin.sym} 1280 1570 0 1 {name=l127 lab=oc}
C {lab_pin.sym} 1280 1540 0 1 {name=l128 lab=vss}
T {8 fins: small drop at full current} 1320 1530 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1760 0 0 {name=N33 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 20 1730 0 1 {name=l129 lab=obs}
C {lab_pin.sym} -20 1760 0 0 {name=l130 lab=sel_odd0}
C {lab_pin.sym} 20 1790 0 1 {name=l131 lab=os}
C {lab_pin.sym} 20 1760 0 1 {name=l132 lab=vss}
T {8 fins: small drop at full current} 60 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1760 0 0 {name=N34 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 440 1730 0 1 {name=l133 lab=obc}
C {lab_pin.sym} 400 1760 0 0 {name=l134 lab=sel_odd0}
C {lab_pin.sym} 440 1790 0 1 {name=l135 lab=oc}
C {lab_pin.sym} 440 1760 0 1 {name=l136 lab=vss}
T {8 fins: small drop at full current} 480 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 1760 0 0 {name=N35 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 860 1730 0 1 {name=l137 lab=os}
C {lab_pin.sym} 820 1760 0 0 {name=l138 lab=o1b}
C {lab_pin.sym} 860 1790 0 1 {name=l139 lab=ot}
C {lab_pin.sym} 860 1760 0 1 {name=l140 lab=vss}
T {8 fins: small drop at full current} 900 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1760 0 0 {name=N36 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1280 1730 0 1 {name=l141 lab=oc}
C {lab_pin.sym} 1240 1760 0 0 {name=l142 lab=sel_odd1}
C {lab_pin.sym} 1280 1790 0 1 {name=l143 lab=ot}
C {lab_pin.sym} 1280 1760 0 1 {name=l144 lab=vss}
T {8 fins: small drop at full current} 1320 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1980 0 0 {name=N37 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 20 1950 0 1 {name=l145 lab=u0}
C {lab_pin.sym} -20 1980 0 0 {name=l146 lab=vbn}
C {lab_pin.sym} 20 2010 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l148 lab=vss}
T {2 fins: end unit, two thirds of the others, evens the segment boundary step} 60 1970 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 1980 0 0 {name=N38 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 440 1950 0 1 {name=l149 lab=ot}
C {lab_pin.sym} 400 1980 0 0 {name=l150 lab=w0}
C {lab_pin.sym} 440 2010 0 1 {name=l151 lab=u0}
C {lab_pin.sym} 440 1980 0 1 {name=l152 lab=vss}
T {3 fins: steers one unit} 480 1970 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 1980 0 0 {name=N39 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 1950 0 1 {name=l153 lab=w0b}
C {lab_pin.sym} 820 1980 0 0 {name=l154 lab=w0}
C {lab_pin.sym} 860 2010 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 860 1980 0 1 {name=l156 lab=vdd}
T {1 fin: static weight} 900 1970 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 1980 0 0 {name=N40 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 1950 0 1 {name=l157 lab=w0b}
C {lab_pin.sym} 1240 1980 0 0 {name=l158 lab=w0}
C {lab_pin.sym} 1280 2010 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1280 1980 0 1 {name=l160 lab=vss}
T {1 fin: static weight} 1320 1970 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 2200 0 0 {name=N41 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 20 2170 0 1 {name=l161 lab=et}
C {lab_pin.sym} -20 2200 0 0 {name=l162 lab=w0b}
C {lab_pin.sym} 20 2230 0 1 {name=l163 lab=u0}
C {lab_pin.sym} 20 2200 0 1 {name=l164 lab=vss}
T {3 fins: steers one unit} 60 2190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 2200 0 0 {name=N42 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 440 2170 0 1 {name=l165 lab=u1}
C {lab_pin.sym} 400 2200 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 440 2230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 440 2200 0 1 {name=l168 lab=vss}
T {3 fins: unit current, long for matching} 480 2190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 2200 0 0 {name=N43 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 860 2170 0 1 {name=l169 lab=ot}
C {lab_pin.sym} 820 2200 0 0 {name=l170 lab=w1}
C {lab_pin.sym} 860 2230 0 1 {name=l171 lab=u1}
C {lab_pin.sym} 860 2200 0 1 {name=l172 lab=vss}
T {3 fins: steers one unit} 900 2190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 2200 0 0 {name=N44 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 2170 0 1 {name=l173 lab=w1b}
C {lab_pin.sym} 1240 2200 0 0 {name=l174 lab=w1}
C {lab_pin.sym} 1280 2230 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1280 2200 0 1 {name=l176 lab=vdd}
T {1 fin: static weight} 1320 2190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 2420 0 0 {name=N45 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 2390 0 1 {name=l177 lab=w1b}
C {lab_pin.sym} -20 2420 0 0 {name=l178 lab=w1}
C {lab_pin.sym} 20 2450 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l180 lab=vss}
T {1 fin: static weight} 60 2410 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 2420 0 0 {name=N46 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 440 2390 0 1 {name=l181 lab=et}
C {lab_pin.sym} 400 2420 0 0 {name=l182 lab=w1b}
C {lab_pin.sym} 440 2450 0 1 {name=l183 lab=u1}
C {lab_pin.sym} 440 2420 0 1 {name=l184 lab=vss}
T {3 fins: steers one unit} 480 2410 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 2420 0 0 {name=N47 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 860 2390 0 1 {name=l185 lab=u2}
C {lab_pin.sym} 820 2420 0 0 {name=l186 lab=vbn}
C {lab_pin.sym} 860 2450 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 860 2420 0 1 {name=l188 lab=vss}
T {3 fins: unit current, long for matching} 900 2410 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 2420 0 0 {name=N48 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1280 2390 0 1 {name=l189 lab=ot}
C {lab_pin.sym} 1240 2420 0 0 {name=l190 lab=w2}
C {lab_pin.sym} 1280 2450 0 1 {name=l191 lab=u2}
C {lab_pin.sym} 1280 2420 0 1 {name=l192 lab=vss}
T {3 fins: steers one unit} 1320 2410 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 2640 0 0 {name=N49 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 2610 0 1 {name=l193 lab=w2b}
C {lab_pin.sym} -20 2640 0 0 {name=l194 lab=w2}
C {lab_pin.sym} 20 2670 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2640 0 1 {name=l196 lab=vdd}
T {1 fin: static weight} 60 2630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 2640 0 0 {name=N50 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 2610 0 1 {name=l197 lab=w2b}
C {lab_pin.sym} 400 2640 0 0 {name=l198 lab=w2}
C {lab_pin.sym} 440 2670 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 440 2640 0 1 {name=l200 lab=vss}
T {1 fin: static weight} 480 2630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 2640 0 0 {name=N51 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 860 2610 0 1 {name=l201 lab=et}
C {lab_pin.sym} 820 2640 0 0 {name=l202 lab=w2b}
C {lab_pin.sym} 860 2670 0 1 {name=l203 lab=u2}
C {lab_pin.sym} 860 2640 0 1 {name=l204 lab=vss}
T {3 fins: steers one unit} 900 2630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 2640 0 0 {name=N52 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 1280 2610 0 1 {name=l205 lab=u3}
C {lab_pin.sym} 1240 2640 0 0 {name=l206 lab=vbn}
C {lab_pin.sym} 1280 2670 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1280 2640 0 1 {name=l208 lab=vss}
T {3 fins: unit current, long for matching} 1320 2630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 2860 0 0 {name=N53 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 20 2830 0 1 {name=l209 lab=ot}
C {lab_pin.sym} -20 2860 0 0 {name=l210 lab=w3}
C {lab_pin.sym} 20 2890 0 1 {name=l211 lab=u3}
C {lab_pin.sym} 20 2860 0 1 {name=l212 lab=vss}
T {3 fins: steers one unit} 60 2850 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 2860 0 0 {name=N54 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 2830 0 1 {name=l213 lab=w3b}
C {lab_pin.sym} 400 2860 0 0 {name=l214 lab=w3}
C {lab_pin.sym} 440 2890 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 440 2860 0 1 {name=l216 lab=vdd}
T {1 fin: static weight} 480 2850 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 2860 0 0 {name=N55 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 2830 0 1 {name=l217 lab=w3b}
C {lab_pin.sym} 820 2860 0 0 {name=l218 lab=w3}
C {lab_pin.sym} 860 2890 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 860 2860 0 1 {name=l220 lab=vss}
T {1 fin: static weight} 900 2850 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 2860 0 0 {name=N56 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1280 2830 0 1 {name=l221 lab=et}
C {lab_pin.sym} 1240 2860 0 0 {name=l222 lab=w3b}
C {lab_pin.sym} 1280 2890 0 1 {name=l223 lab=u3}
C {lab_pin.sym} 1280 2860 0 1 {name=l224 lab=vss}
T {3 fins: steers one unit} 1320 2850 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 3080 0 0 {name=N57 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 20 3050 0 1 {name=l225 lab=u4}
C {lab_pin.sym} -20 3080 0 0 {name=l226 lab=vbn}
C {lab_pin.sym} 20 3110 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 20 3080 0 1 {name=l228 lab=vss}
T {3 fins: unit current, long for matching} 60 3070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 3080 0 0 {name=N58 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 440 3050 0 1 {name=l229 lab=ot}
C {lab_pin.sym} 400 3080 0 0 {name=l230 lab=w4}
C {lab_pin.sym} 440 3110 0 1 {name=l231 lab=u4}
C {lab_pin.sym} 440 3080 0 1 {name=l232 lab=vss}
T {3 fins: steers one unit} 480 3070 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 3080 0 0 {name=N59 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 3050 0 1 {name=l233 lab=w4b}
C {lab_pin.sym} 820 3080 0 0 {name=l234 lab=w4}
C {lab_pin.sym} 860 3110 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 860 3080 0 1 {name=l236 lab=vdd}
T {1 fin: static weight} 900 3070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 3080 0 0 {name=N60 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 3050 0 1 {name=l237 lab=w4b}
C {lab_pin.sym} 1240 3080 0 0 {name=l238 lab=w4}
C {lab_pin.sym} 1280 3110 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1280 3080 0 1 {name=l240 lab=vss}
T {1 fin: static weight} 1320 3070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 3300 0 0 {name=N61 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 20 3270 0 1 {name=l241 lab=et}
C {lab_pin.sym} -20 3300 0 0 {name=l242 lab=w4b}
C {lab_pin.sym} 20 3330 0 1 {name=l243 lab=u4}
C {lab_pin.sym} 20 3300 0 1 {name=l244 lab=vss}
T {3 fins: steers one unit} 60 3290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 3300 0 0 {name=N62 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 440 3270 0 1 {name=l245 lab=u5}
C {lab_pin.sym} 400 3300 0 0 {name=l246 lab=vbn}
C {lab_pin.sym} 440 3330 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 440 3300 0 1 {name=l248 lab=vss}
T {3 fins: unit current, long for matching} 480 3290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 3300 0 0 {name=N63 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 860 3270 0 1 {name=l249 lab=ot}
C {lab_pin.sym} 820 3300 0 0 {name=l250 lab=w5}
C {lab_pin.sym} 860 3330 0 1 {name=l251 lab=u5}
C {lab_pin.sym} 860 3300 0 1 {name=l252 lab=vss}
T {3 fins: steers one unit} 900 3290 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1260 3300 0 0 {name=N64 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1280 3270 0 1 {name=l253 lab=w5b}
C {lab_pin.sym} 1240 3300 0 0 {name=l254 lab=w5}
C {lab_pin.sym} 1280 3330 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1280 3300 0 1 {name=l256 lab=vdd}
T {1 fin: static weight} 1320 3290 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 3520 0 0 {name=N65 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 3490 0 1 {name=l257 lab=w5b}
C {lab_pin.sym} -20 3520 0 0 {name=l258 lab=w5}
C {lab_pin.sym} 20 3550 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 3520 0 1 {name=l260 lab=vss}
T {1 fin: static weight} 60 3510 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 3520 0 0 {name=N66 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 440 3490 0 1 {name=l261 lab=et}
C {lab_pin.sym} 400 3520 0 0 {name=l262 lab=w5b}
C {lab_pin.sym} 440 3550 0 1 {name=l263 lab=u5}
C {lab_pin.sym} 440 3520 0 1 {name=l264 lab=vss}
T {3 fins: steers one unit} 480 3510 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 3520 0 0 {name=N67 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 860 3490 0 1 {name=l265 lab=u6}
C {lab_pin.sym} 820 3520 0 0 {name=l266 lab=vbn}
C {lab_pin.sym} 860 3550 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 860 3520 0 1 {name=l268 lab=vss}
T {3 fins: unit current, long for matching} 900 3510 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 3520 0 0 {name=N68 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1280 3490 0 1 {name=l269 lab=ot}
C {lab_pin.sym} 1240 3520 0 0 {name=l270 lab=w6}
C {lab_pin.sym} 1280 3550 0 1 {name=l271 lab=u6}
C {lab_pin.sym} 1280 3520 0 1 {name=l272 lab=vss}
T {3 fins: steers one unit} 1320 3510 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3740 0 0 {name=N69 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 3710 0 1 {name=l273 lab=w6b}
C {lab_pin.sym} -20 3740 0 0 {name=l274 lab=w6}
C {lab_pin.sym} 20 3770 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 3740 0 1 {name=l276 lab=vdd}
T {1 fin: static weight} 60 3730 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 3740 0 0 {name=N70 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 3710 0 1 {name=l277 lab=w6b}
C {lab_pin.sym} 400 3740 0 0 {name=l278 lab=w6}
C {lab_pin.sym} 440 3770 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 440 3740 0 1 {name=l280 lab=vss}
T {1 fin: static weight} 480 3730 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 3740 0 0 {name=N71 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 860 3710 0 1 {name=l281 lab=et}
C {lab_pin.sym} 820 3740 0 0 {name=l282 lab=w6b}
C {lab_pin.sym} 860 3770 0 1 {name=l283 lab=u6}
C {lab_pin.sym} 860 3740 0 1 {name=l284 lab=vss}
T {3 fins: steers one unit} 900 3730 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 3740 0 0 {name=N72 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1280 3710 0 1 {name=l285 lab=u7}
C {lab_pin.sym} 1240 3740 0 0 {name=l286 lab=vbn}
C {lab_pin.sym} 1280 3770 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1280 3740 0 1 {name=l288 lab=vss}
T {2 fins: end unit, two thirds of the others, evens the segment boundary step} 1320 3730 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 3960 0 0 {name=N73 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 20 3930 0 1 {name=l289 lab=ot}
C {lab_pin.sym} -20 3960 0 0 {name=l290 lab=w7}
C {lab_pin.sym} 20 3990 0 1 {name=l291 lab=u7}
C {lab_pin.sym} 20 3960 0 1 {name=l292 lab=vss}
T {3 fins: steers one unit} 60 3950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 3960 0 0 {name=N74 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 440 3930 0 1 {name=l293 lab=w7b}
C {lab_pin.sym} 400 3960 0 0 {name=l294 lab=w7}
C {lab_pin.sym} 440 3990 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 440 3960 0 1 {name=l296 lab=vdd}
T {1 fin: static weight} 480 3950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 3960 0 0 {name=N75 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 860 3930 0 1 {name=l297 lab=w7b}
C {lab_pin.sym} 820 3960 0 0 {name=l298 lab=w7}
C {lab_pin.sym} 860 3990 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 860 3960 0 1 {name=l300 lab=vss}
T {1 fin: static weight} 900 3950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 3960 0 0 {name=N76 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1280 3930 0 1 {name=l301 lab=et}
C {lab_pin.sym} 1240 3960 0 0 {name=l302 lab=w7b}
C {lab_pin.sym} 1280 3990 0 1 {name=l303 lab=u7}
C {lab_pin.sym} 1280 3960 0 1 {name=l304 lab=vss}
T {3 fins: steers one unit} 1320 3950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 4180 0 0 {name=N77 model=nmos_lvt l=42n nfin=3}
C {lab_pin.sym} 20 4150 0 1 {name=l305 lab=vbn}
C {lab_pin.sym} -20 4180 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 20 4210 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 20 4180 0 1 {name=l308 lab=vss}
T {mirror of the unit source} 60 4170 0 0 0.15 0.15 {}
C {res.sym} 420 4180 0 0 {name=R1 value="\{40k*res_scale\}"}
C {lab_pin.sym} 420 4150 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 420 4210 0 1 {name=l310 lab=vbn}
T {sets the unit current} 480 4170 0 0 0.15 0.15 {}
C {res.sym} 840 4180 0 0 {name=R2 value="\{4k*res_scale\}"}
C {lab_pin.sym} 840 4150 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 840 4210 0 1 {name=l312 lab=sump}
T {sets swing and the interpolation time constant} 900 4170 0 0 0.15 0.15 {}
C {res.sym} 1260 4180 0 0 {name=R3 value="\{4k*res_scale\}"}
C {lab_pin.sym} 1260 4150 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1260 4210 0 1 {name=l314 lab=sumn}
T {sets swing and the interpolation time constant} 1320 4170 0 0 0.15 0.15 {}
C {capa.sym} 0 4400 0 0 {name=C1 value="\{4f*cap_scale\}"}
C {lab_pin.sym} 0 4370 0 1 {name=l315 lab=sump}
C {lab_pin.sym} 0 4430 0 1 {name=l316 lab=vss}
T {4 fF: slows the summing edge so that taps 25 ps apart overlap} 60 4390 0 0 0.15 0.15 {}
C {capa.sym} 420 4400 0 0 {name=C2 value="\{4f*cap_scale\}"}
C {lab_pin.sym} 420 4370 0 1 {name=l317 lab=sumn}
C {lab_pin.sym} 420 4430 0 1 {name=l318 lab=vss}
T {4 fF: slows the summing edge so that taps 25 ps apart overlap} 480 4390 0 0 0.15 0.15 {}
C {capa.sym} 840 4400 0 0 {name=C3 value="\{4f*cap_scale\}"}
C {lab_pin.sym} 840 4370 0 1 {name=l319 lab=sump}
C {lab_pin.sym} 840 4430 0 1 {name=l320 lab=ap}
T {couples the swing to the trip point} 900 4390 0 0 0.15 0.15 {}
C {res.sym} 1260 4400 0 0 {name=R4 value="\{400k*res_scale\}"}
C {lab_pin.sym} 1260 4370 0 1 {name=l321 lab=ap}
C {lab_pin.sym} 1260 4430 0 1 {name=l322 lab=bp}
T {self-bias at the trip point} 1320 4390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 4620 0 0 {name=N78 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 4590 0 1 {name=l323 lab=bp}
C {lab_pin.sym} -20 4620 0 0 {name=l324 lab=ap}
C {lab_pin.sym} 20 4650 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 20 4620 0 1 {name=l326 lab=vdd}
T {gain stage biased at its trip point} 60 4610 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 4620 0 0 {name=N79 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 440 4590 0 1 {name=l327 lab=bp}
C {lab_pin.sym} 400 4620 0 0 {name=l328 lab=ap}
C {lab_pin.sym} 440 4650 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 440 4620 0 1 {name=l330 lab=vss}
T {gain stage biased at its trip point} 480 4610 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 4620 0 0 {name=N80 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 860 4590 0 1 {name=l331 lab=out}
C {lab_pin.sym} 820 4620 0 0 {name=l332 lab=bp}
C {lab_pin.sym} 860 4650 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 860 4620 0 1 {name=l334 lab=vdd}
T {drives an output buffer} 900 4610 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 4620 0 0 {name=N81 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1280 4590 0 1 {name=l335 lab=out}
C {lab_pin.sym} 1240 4620 0 0 {name=l336 lab=bp}
C {lab_pin.sym} 1280 4650 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 1280 4620 0 1 {name=l338 lab=vss}
T {drives an output buffer} 1320 4610 0 0 0.15 0.15 {}
C {capa.sym} 0 4840 0 0 {name=C4 value="\{4f*cap_scale\}"}
C {lab_pin.sym} 0 4810 0 1 {name=l339 lab=sumn}
C {lab_pin.sym} 0 4870 0 1 {name=l340 lab=an}
T {couples the swing to the trip point} 60 4830 0 0 0.15 0.15 {}
C {res.sym} 420 4840 0 0 {name=R5 value="\{400k*res_scale\}"}
C {lab_pin.sym} 420 4810 0 1 {name=l341 lab=an}
C {lab_pin.sym} 420 4870 0 1 {name=l342 lab=bn}
T {self-bias at the trip point} 480 4830 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 4840 0 0 {name=N82 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 860 4810 0 1 {name=l343 lab=bn}
C {lab_pin.sym} 820 4840 0 0 {name=l344 lab=an}
C {lab_pin.sym} 860 4870 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 860 4840 0 1 {name=l346 lab=vdd}
T {gain stage biased at its trip point} 900 4830 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1260 4840 0 0 {name=N83 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1280 4810 0 1 {name=l347 lab=bn}
C {lab_pin.sym} 1240 4840 0 0 {name=l348 lab=an}
C {lab_pin.sym} 1280 4870 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 1280 4840 0 1 {name=l350 lab=vss}
T {gain stage biased at its trip point} 1320 4830 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 5060 0 0 {name=N84 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 5030 0 1 {name=l351 lab=outb}
C {lab_pin.sym} -20 5060 0 0 {name=l352 lab=bn}
C {lab_pin.sym} 20 5090 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 20 5060 0 1 {name=l354 lab=vdd}
T {drives an output buffer} 60 5050 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 5060 0 0 {name=N85 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 440 5030 0 1 {name=l355 lab=outb}
C {lab_pin.sym} 400 5060 0 0 {name=l356 lab=bn}
C {lab_pin.sym} 440 5090 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 440 5060 0 1 {name=l358 lab=vss}
T {drives an output buffer} 480 5050 0 0 0.15 0.15 {}
