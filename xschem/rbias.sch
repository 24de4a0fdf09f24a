v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 -170 0 0 {name=p2 lab=vbn}
C {opin.sym} -300 -140 0 0 {name=p3 lab=vbp}
C {opin.sym} -300 -110 0 0 {name=p4 lab=vbcp}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=42n nfin=6}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {6 fins: control input} 70 -10 0 0 0.15 0.15 {}
C {res.sym} 400 0 0 0 {name=R1 value="\{6.67k*res_scale\}"}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=source}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=vss}
T {degeneration: K_DL 0.24 to 0.40 ns/V at the lock point} 440 -10 0 0 0.15 0.15 {}
C {res.sym} 800 0 0 0 {name=R2 value="\{73.3k*res_scale\}"}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 800 30 0 1 {name=l8 lab=vss}
T {floor current: slowest band under 2T} 840 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N2 model=pmos_lvt l=42n nfin=6}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {6 fins: 1/10 of a starver} 1270 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N3 model=pmos_lvt l=42n nfin=6}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {6 fins: copies the reference once into N4} 70 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 200 0 0 {name=N4 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
T {4 fins: NMOS starvers at 1.5 times the PMOS current, rise and fall within 1 ps at ff and 3.1 ps at tt at the lock point} 470 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 200 0 0 {name=N5 model=pmos_lvt l=42n nfin=5}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=vbcp}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=vdd}
T {5 fins: 9.3 uA at the tt lock point} 870 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N6 model=nmos_rvt l=42n nfin=4}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=vbcp}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=vbcp}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
T {4 fins, 42 nm: pump mirrors it by 4} 1270 190 0 0 0.15 0.15 {}
