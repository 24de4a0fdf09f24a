v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -110 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=vbp}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 10 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=42n nfin=60}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {60 fins: ten rbias diodes, band 0 under 80 ps at the ss window top} 70 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=42n nfin=60}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {60 fins: twenty times the vbn diode, which carries half the reference, so it matches N1} 470 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {10 fins: in series with the starver, sized with it for the window top} 870 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {10 fins: in series with the starver, sized with it for the window top} 1270 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N5 model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=sp}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {10 fins: in series with the starver, sized with it for the window top} 70 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 200 0 0 {name=N6 model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=sn}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vss}
T {10 fins: in series with the starver, sized with it for the window top} 470 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N7 model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=sn}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vss}
T {2 fins: keeper on the starved rail, weak against the 10-fin drivers} 870 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N8 model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vss}
T {2 fins: keeper on the starved rail, weak against the 10-fin drivers} 1270 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N9 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=sp}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {2 fins: keeper on the starved rail, weak against the 10-fin drivers} 70 390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 400 0 0 {name=N10 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=sp}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=vdd}
T {2 fins: keeper on the starved rail, weak against the 10-fin drivers} 470 390 0 0 0.15 0.15 {}
