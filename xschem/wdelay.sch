v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {4 fins: with N3 sets the window edge} 60 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {4 fins: with N4 sets the window edge} 460 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {5 fins: sharp edge into the flop} 860 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=5}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {5 fins: sharp edge into the flop} 1260 -10 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {opin.sym} -300 -270 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
