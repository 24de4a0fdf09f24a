v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=out}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=band0}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=band1}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=band2}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N4 model=nmos_slvt l=84n nfin=6}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {6 fins, 84 nm: one band step, mos capacitor with its gate on the tap} 70 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=x0}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {2 fins: switch, grounds x0 while band0 is high} 70 190 0 0 0.15 0.15 {}
C {res.sym} 0 400 0 0 {name=R1 value="\{1meg*res_scale\}"}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=out}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=x0}
T {bleed: x0 follows out with the switch off, so the node never floats} 40 390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N5 model=nmos_slvt l=84n nfin=12}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=out}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=x1}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=vss}
T {12 fins: two band steps} 670 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 200 0 0 {name=N2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 620 170 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=band1}
C {lab_pin.sym} 620 230 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l18 lab=vss}
T {4 fins: switch, scaled with its capacitor} 670 190 0 0 0.15 0.15 {}
C {res.sym} 600 400 0 0 {name=R2 value="\{1meg*res_scale\}"}
C {lab_pin.sym} 600 370 0 0 {name=l19 lab=out}
C {lab_pin.sym} 600 430 0 0 {name=l20 lab=x1}
T {bleed} 640 390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N6 model=nmos_slvt l=84n nfin=24}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=x2}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
T {24 fins: four band steps} 1270 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=x2}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=band2}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
T {8 fins: switch, scaled with its capacitor} 1270 190 0 0 0.15 0.15 {}
C {res.sym} 1200 400 0 0 {name=R3 value="\{1meg*res_scale\}"}
C {lab_pin.sym} 1200 370 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1200 430 0 0 {name=l30 lab=x2}
T {bleed} 1240 390 0 0 0.15 0.15 {}
