v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {2 fins: light load on the tap} 60 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 200 0 0 {name=N2 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vdd}
T {3 fins: pull-up matched to N1} 460 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N3 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=y}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vss}
T {4 fins: drives about 37 fins of detector, PFD and retimer gates} 860 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N4 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1220 170 0 1 {name=l13 lab=y}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1220 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=vdd}
T {6 fins: rise and fall within 1 ps of each other} 1260 190 0 0 0.15 0.15 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {opin.sym} -400 -170 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
