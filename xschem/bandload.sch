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
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=84n nfin=6}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=band0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=band0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=band0}
T {6 fins: one band step} 70 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 0 0 0 {name=N2 model=pmos_slvt l=84n nfin=12}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=band1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=band1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=band1}
T {12 fins: two band steps} 470 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_slvt l=84n nfin=24}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=band2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=out}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=band2}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=band2}
T {24 fins: four band steps} 870 -10 0 0 0.15 0.15 {}
