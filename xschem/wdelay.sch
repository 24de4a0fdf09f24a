v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {64 fins at 42n: on the line's bias, so ramp slews with the locked stage current} 60 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=42n nfin=64}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {64 fins at 42n: as N1} 460 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ramp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {6 fins: switch wide enough that the starving device sets the slew} 860 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ramp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {6 fins: as N3} 1260 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N5 model=pmos_lvt l=21n nfin=14}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ramp}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {14 fins: its gate is the fixed load on ramp, and it gives the flop a sharp rising edge} 60 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 200 0 0 {name=N6 model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=y}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=ramp}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vss}
T {10 fins: with N5, 24 fins of gate on ramp} 460 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N7 model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=b0}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=ramp}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=b0}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vss}
T {3 fins at 42n: a quarter of the band load's capacitor, so ramp follows the band as the taps do} 860 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=b0}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=band0}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vss}
T {1 fin: switch} 1260 190 0 0 0.15 0.15 {}
C {res.sym} 1600 200 0 0 {name=R1 value="\{4meg*res_scale\}"}
C {lab_pin.sym} 1600 170 0 0 {name=l33 lab=ramp}
C {lab_pin.sym} 1600 230 0 0 {name=l34 lab=b0}
T {bleed, four times the band load's for a quarter of its capacitor} 1640 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N9 model=nmos_slvt l=42n nfin=6}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=b1}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=ramp}
C {lab_pin.sym} 20 430 0 1 {name=l37 lab=b1}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=vss}
C {asap7/nfet.sym} 400 400 0 0 {name=N10 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 370 0 1 {name=l39 lab=b1}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=band1}
C {lab_pin.sym} 420 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l42 lab=vss}
C {res.sym} 600 400 0 0 {name=R2 value="\{4meg*res_scale\}"}
C {lab_pin.sym} 600 370 0 0 {name=l43 lab=ramp}
C {lab_pin.sym} 600 430 0 0 {name=l44 lab=b1}
C {asap7/nfet.sym} 800 400 0 0 {name=N11 model=nmos_slvt l=42n nfin=12}
C {lab_pin.sym} 820 370 0 1 {name=l45 lab=b2}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=ramp}
C {lab_pin.sym} 820 430 0 1 {name=l47 lab=b2}
C {lab_pin.sym} 820 400 0 1 {name=l48 lab=vss}
C {asap7/nfet.sym} 1200 400 0 0 {name=N12 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 370 0 1 {name=l49 lab=b2}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=band2}
C {lab_pin.sym} 1220 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l52 lab=vss}
C {res.sym} 1600 400 0 0 {name=R3 value="\{4meg*res_scale\}"}
C {lab_pin.sym} 1600 370 0 0 {name=l53 lab=ramp}
C {lab_pin.sym} 1600 430 0 0 {name=l54 lab=b2}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {opin.sym} -300 -270 0 0 {name=p2 lab=y}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=vbp}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=band0}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=band1}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=band2}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=vss}
