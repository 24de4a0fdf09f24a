v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk625}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: fast clk625 inverse} 60 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk625}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {1 fin: fast clk625 inverse} 460 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_rvt l=42n nfin=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ckd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {1 fin at 42n: slow rise sets the clear width} 860 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ckd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {1 fin: ckd falls fast} 1260 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N5 model=pmos_rvt l=42n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=c1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ckd}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {1 fin at 42n: weak clear} 60 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 200 0 0 {name=N6 model=pmos_rvt l=42n nfin=1}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=n}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=c1}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vdd}
T {1 fin at 42n: weak clear} 460 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N7 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=n}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=set}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vss}
T {2 fins: set wins over clear and keeper} 860 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N8 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=n}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
T {1 fin: keeper drive} 1260 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N9 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=n}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {1 fin: keeper drive} 60 390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 400 0 0 {name=N10 model=pmos_rvt l=42n nfin=1}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=n}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=vdd}
T {1 fin at 42n: weak keeper} 460 390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 400 0 0 {name=N11 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=l1}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=n}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=vdd}
T {1 fin: output latch} 860 390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 400 0 0 {name=N12 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=clk625}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=l1}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=vdd}
T {1 fin: latch open while clk625 low} 1260 390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N13 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=l2}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {1 fin: latch open while clk625 low} 60 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 600 0 0 {name=N14 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=l2}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=n}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
T {1 fin: output latch} 460 590 0 0 0.15 0.15 {}
C {capa.sym} 0 -200 0 0 {name=C1 m=1 value="\{2f*cap_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 -230 0 0 {name=l57 lab=ckd}
C {lab_pin.sym} 0 -170 0 0 {name=l58 lab=vss}
T {2 fF: clear lasts 28 to 85 ps, far below the 200 ps of a set pulse} 40 -210 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=set}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=clk625}
C {opin.sym} -300 -240 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
