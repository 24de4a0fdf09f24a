v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {capa.sym} 0 0 0 0 {name=C1 value="\{100f*cap_scale\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {loop filter, set from the line's K_DL} 40 -10 0 0 0.15 0.15 {}
