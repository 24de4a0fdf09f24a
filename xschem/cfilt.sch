v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=42n nfin=512}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {512 fins slvt: with N2, 83 to 98 fF over the window at tt, and it follows the pump current over corners} 100 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 420 0 0 0 {name=N2 model=pmos_slvt l=42n nfin=512}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {512 fins slvt: inverted at the bottom of the window, where N1 is weak} 520 -10 0 0 0.15 0.15 {}
