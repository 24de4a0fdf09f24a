v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: clkb falls 4 to 6 ps after clk rises} 60 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {2 fins: as N1, so clkb rises as fast} 460 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=m1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {2 fins: master pull-up} 860 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=m}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=m1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {2 fins: master open while clk low} 1260 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=m2}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {2 fins: master open while clk low} 60 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 200 0 0 {name=N6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=m2}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=d}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vss}
T {2 fins: master pull-down} 460 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 200 0 0 {name=N7 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=m}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vdd}
T {2 fins: slave pull-up} 860 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N8 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=q}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=s1}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
T {2 fins: slave open while clk high} 1260 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N9 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=q}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {2 fins: slave open while clk high} 60 390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 400 0 0 {name=N10 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=m}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
T {2 fins: slave pull-down} 460 390 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=clk}
C {opin.sym} -300 -240 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
