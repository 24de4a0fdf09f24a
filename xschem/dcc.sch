v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 200 0 0 {name=N1 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=ph0b}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ph0}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {1 fin: light load on the tap} 60 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 200 0 0 {name=N2 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=ph0b}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=ph0}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vdd}
T {1 fin: light load on the tap} 460 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N3 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=ph4b}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=ph4}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vss}
T {same as N1} 860 190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N4 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 170 0 1 {name=l13 lab=ph4b}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=ph4}
C {lab_pin.sym} 1220 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=vdd}
T {same as N2} 1260 190 0 0 0.15 0.15 {}
C {res.sym} 0 400 0 0 {name=R1 value="\{100k*res_scale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=ph0b}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=low0}
T {averages the low time of ph0} 60 390 0 0 0.15 0.15 {}
C {capa.sym} 400 400 0 0 {name=C1 value="\{50f*cap_scale\}"}
C {lab_pin.sym} 400 370 0 1 {name=l19 lab=low0}
C {lab_pin.sym} 400 430 0 1 {name=l20 lab=vss}
T {5 ns with R1} 460 390 0 0 0.15 0.15 {}
C {res.sym} 800 400 0 0 {name=R2 value="\{100k*res_scale\}"}
C {lab_pin.sym} 800 370 0 1 {name=l21 lab=ph4b}
C {lab_pin.sym} 800 430 0 1 {name=l22 lab=low4}
T {averages the low time of ph4} 860 390 0 0 0.15 0.15 {}
C {capa.sym} 1200 400 0 0 {name=C2 value="\{50f*cap_scale\}"}
C {lab_pin.sym} 1200 370 0 1 {name=l23 lab=low4}
C {lab_pin.sym} 1200 430 0 1 {name=l24 lab=vss}
T {same as C1} 1260 390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N5 model=nmos_slvt l=84n nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=bn}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=bn}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
T {bias diode at four times the density of N6} 60 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 600 0 0 {name=N6 model=nmos_slvt l=84n nfin=16}
C {lab_pin.sym} 420 570 0 1 {name=l29 lab=bp}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 420 630 0 1 {name=l31 lab=sb}
C {lab_pin.sym} 420 600 0 1 {name=l32 lab=vss}
T {the density ratio and R3 set gm near ln(4)/R3 at every corner} 460 590 0 0 0.15 0.15 {}
C {res.sym} 800 600 0 0 {name=R3 value="\{24k*res_scale\}"}
C {lab_pin.sym} 800 570 0 1 {name=l33 lab=sb}
C {lab_pin.sym} 800 630 0 1 {name=l34 lab=vss}
T {about 2 uA of bias} 860 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 600 0 0 {name=N7 model=pmos_lvt l=168n nfin=8}
C {lab_pin.sym} 1220 570 0 1 {name=l35 lab=bn}
C {lab_pin.sym} 1180 600 0 0 {name=l36 lab=bp}
C {lab_pin.sym} 1220 630 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l38 lab=vdd}
T {long, so the two bias branches match} 1260 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N8 model=pmos_lvt l=168n nfin=8}
C {lab_pin.sym} 20 770 0 1 {name=l39 lab=bp}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=bp}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l42 lab=vdd}
T {same as N7} 60 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 800 0 0 {name=N9 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 420 770 0 1 {name=l43 lab=sx}
C {lab_pin.sym} 380 800 0 0 {name=l44 lab=bn}
C {lab_pin.sym} 420 830 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l46 lab=vss}
T {start-up sense, holds sx under 20 mV once biased} 460 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 800 0 0 {name=N10 model=pmos_rvt l=168n nfin=1}
C {lab_pin.sym} 820 770 0 1 {name=l47 lab=sx}
C {lab_pin.sym} 780 800 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 820 830 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l50 lab=vdd}
T {weak start-up pull-up} 860 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 800 0 0 {name=N11 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 770 0 1 {name=l51 lab=bp}
C {lab_pin.sym} 1180 800 0 0 {name=l52 lab=sx}
C {lab_pin.sym} 1220 830 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l54 lab=vss}
T {pulls bp down from the zero-current state} 1260 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=N12 model=nmos_slvt l=42n nfin=128}
C {lab_pin.sym} 20 970 0 1 {name=l55 lab=pa}
C {lab_pin.sym} -20 1000 0 0 {name=l56 lab=low0}
C {lab_pin.sym} 20 1030 0 1 {name=l57 lab=ps}
C {lab_pin.sym} 20 1000 0 1 {name=l58 lab=vss}
T {128 fins: 1.9 mV sigma of pair offset} 60 990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 1000 0 0 {name=N13 model=nmos_slvt l=42n nfin=128}
C {lab_pin.sym} 420 970 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 380 1000 0 0 {name=l60 lab=low4}
C {lab_pin.sym} 420 1030 0 1 {name=l61 lab=ps}
C {lab_pin.sym} 420 1000 0 1 {name=l62 lab=vss}
T {matches N12} 460 990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1000 0 0 {name=N14 model=nmos_slvt l=84n nfin=16}
C {lab_pin.sym} 820 970 0 1 {name=l63 lab=ps}
C {lab_pin.sym} 780 1000 0 0 {name=l64 lab=bn}
C {lab_pin.sym} 820 1030 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l66 lab=vss}
T {four times the bias current} 860 990 0 0 0.15 0.15 {}
C {res.sym} 1200 1000 0 0 {name=R4 value="\{50k*res_scale\}"}
C {lab_pin.sym} 1200 970 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1200 1030 0 1 {name=l68 lab=pa}
T {pa near 0.48 V at tt} 1260 990 0 0 0.15 0.15 {}
C {res.sym} 0 1200 0 0 {name=R5 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 0 1230 0 1 {name=l70 lab=pb}
T {matches R4} 60 1190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 1200 0 0 {name=N15 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 1170 0 1 {name=l71 lab=holdb}
C {lab_pin.sym} 380 1200 0 0 {name=l72 lab=hold}
C {lab_pin.sym} 420 1230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l74 lab=vss}
T {hold inverter} 460 1190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 1200 0 0 {name=N16 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1170 0 1 {name=l75 lab=holdb}
C {lab_pin.sym} 780 1200 0 0 {name=l76 lab=hold}
C {lab_pin.sym} 820 1230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l78 lab=vdd}
T {hold inverter} 860 1190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1200 0 0 {name=N17 model=nmos_slvt l=42n nfin=32}
C {lab_pin.sym} 1220 1170 0 1 {name=l79 lab=da}
C {lab_pin.sym} 1180 1200 0 0 {name=l80 lab=pa}
C {lab_pin.sym} 1220 1230 0 1 {name=l81 lab=qa}
C {lab_pin.sym} 1220 1200 0 1 {name=l82 lab=vss}
T {32 fins, its offset divided by the preamplifier gain} 1260 1190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1400 0 0 {name=N18 model=nmos_slvt l=42n nfin=32}
C {lab_pin.sym} 20 1370 0 1 {name=l83 lab=db}
C {lab_pin.sym} -20 1400 0 0 {name=l84 lab=pb}
C {lab_pin.sym} 20 1430 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 20 1400 0 1 {name=l86 lab=vss}
T {matches N17} 60 1390 0 0 0.15 0.15 {}
C {res.sym} 400 1400 0 0 {name=R6 value="\{330k*res_scale\}"}
C {lab_pin.sym} 400 1370 0 1 {name=l87 lab=qa}
C {lab_pin.sym} 400 1430 0 1 {name=l88 lab=qb}
T {degeneration sets the integrator's transconductance} 460 1390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 1400 0 0 {name=N19 model=nmos_slvt l=84n nfin=1}
C {lab_pin.sym} 820 1370 0 1 {name=l89 lab=qa}
C {lab_pin.sym} 780 1400 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 820 1430 0 1 {name=l91 lab=qt}
C {lab_pin.sym} 820 1400 0 1 {name=l92 lab=vss}
T {a quarter of the bias current each side} 860 1390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1400 0 0 {name=N20 model=nmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1220 1370 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 1180 1400 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 1220 1430 0 1 {name=l95 lab=qt}
C {lab_pin.sym} 1220 1400 0 1 {name=l96 lab=vss}
T {same as N19} 1260 1390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1600 0 0 {name=N21 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 20 1570 0 1 {name=l97 lab=qt}
C {lab_pin.sym} -20 1600 0 0 {name=l98 lab=holdb}
C {lab_pin.sym} 20 1630 0 1 {name=l99 lab=qr}
C {lab_pin.sym} 20 1600 0 1 {name=l100 lab=vss}
T {turns the transconductor off while hold is asserted} 60 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 1600 0 0 {name=N22 model=pmos_lvt l=168n nfin=16}
C {lab_pin.sym} 420 1570 0 1 {name=l101 lab=da}
C {lab_pin.sym} 380 1600 0 0 {name=l102 lab=da}
C {lab_pin.sym} 420 1630 0 1 {name=l103 lab=sda}
C {lab_pin.sym} 420 1600 0 1 {name=l104 lab=vdd}
T {mirror diode} 460 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 1600 0 0 {name=N23 model=pmos_lvt l=168n nfin=16}
C {lab_pin.sym} 820 1570 0 1 {name=l105 lab=db}
C {lab_pin.sym} 780 1600 0 0 {name=l106 lab=db}
C {lab_pin.sym} 820 1630 0 1 {name=l107 lab=sdb}
C {lab_pin.sym} 820 1600 0 1 {name=l108 lab=vdd}
T {mirror diode} 860 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1600 0 0 {name=N24 model=pmos_lvt l=168n nfin=16}
C {lab_pin.sym} 1220 1570 0 1 {name=l109 lab=trim}
C {lab_pin.sym} 1180 1600 0 0 {name=l110 lab=da}
C {lab_pin.sym} 1220 1630 0 1 {name=l111 lab=sout}
C {lab_pin.sym} 1220 1600 0 1 {name=l112 lab=vdd}
T {output source} 1260 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1800 0 0 {name=N25 model=pmos_lvt l=168n nfin=16}
C {lab_pin.sym} 20 1770 0 1 {name=l113 lab=nc}
C {lab_pin.sym} -20 1800 0 0 {name=l114 lab=db}
C {lab_pin.sym} 20 1830 0 1 {name=l115 lab=snc}
C {lab_pin.sym} 20 1800 0 1 {name=l116 lab=vdd}
T {same as N24} 60 1790 0 0 0.15 0.15 {}
C {res.sym} 400 1800 0 0 {name=R7 value="\{180k*res_scale\}"}
C {lab_pin.sym} 400 1770 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 400 1830 0 1 {name=l118 lab=sda}
T {about 0.1 V of degeneration, so a drain shift moves the mirror little} 460 1790 0 0 0.15 0.15 {}
C {res.sym} 800 1800 0 0 {name=R8 value="\{180k*res_scale\}"}
C {lab_pin.sym} 800 1770 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 800 1830 0 1 {name=l120 lab=sdb}
T {same as R7} 860 1790 0 0 0.15 0.15 {}
C {res.sym} 1200 1800 0 0 {name=R9 value="\{174.6k*res_scale\}"}
C {lab_pin.sym} 1200 1770 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1200 1830 0 1 {name=l122 lab=sout}
T {3% under R7: cancels the output's larger drain voltage at mid-range trim} 1260 1790 0 0 0.15 0.15 {}
C {res.sym} 0 2000 0 0 {name=R10 value="\{180k*res_scale\}"}
C {lab_pin.sym} 0 1970 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 0 2030 0 1 {name=l124 lab=snc}
T {same as R7} 60 1990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 2000 0 0 {name=N26 model=nmos_lvt l=168n nfin=16}
C {lab_pin.sym} 420 1970 0 1 {name=l125 lab=nc}
C {lab_pin.sym} 380 2000 0 0 {name=l126 lab=nc}
C {lab_pin.sym} 420 2030 0 1 {name=l127 lab=snd}
C {lab_pin.sym} 420 2000 0 1 {name=l128 lab=vss}
T {diode near 0.34 V, close to trim, so N24 and N25 see like drains} 460 1990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 2000 0 0 {name=N27 model=nmos_lvt l=168n nfin=16}
C {lab_pin.sym} 820 1970 0 1 {name=l129 lab=trim}
C {lab_pin.sym} 780 2000 0 0 {name=l130 lab=nc}
C {lab_pin.sym} 820 2030 0 1 {name=l131 lab=snout}
C {lab_pin.sym} 820 2000 0 1 {name=l132 lab=vss}
T {output sink} 860 1990 0 0 0.15 0.15 {}
C {res.sym} 1200 2000 0 0 {name=R11 value="\{220k*res_scale\}"}
C {lab_pin.sym} 1200 1970 0 1 {name=l133 lab=snd}
C {lab_pin.sym} 1200 2030 0 1 {name=l134 lab=vss}
T {sets nc near 0.34 V} 1260 1990 0 0 0.15 0.15 {}
C {res.sym} 0 2200 0 0 {name=R12 value="\{220k*res_scale\}"}
C {lab_pin.sym} 0 2170 0 1 {name=l135 lab=snout}
C {lab_pin.sym} 0 2230 0 1 {name=l136 lab=vss}
T {same as R11} 60 2190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 2200 0 0 {name=N28 model=nmos_lvt l=84n nfin=1600}
C {lab_pin.sym} 420 2170 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 380 2200 0 0 {name=l138 lab=trim}
C {lab_pin.sym} 420 2230 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 420 2200 0 1 {name=l140 lab=vss}
T {integrator: 0.37 to 0.62 pF over corners, falling at ss as R6 rises} 460 2190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 2200 0 0 {name=N29 model=pmos_lvt l=84n nfin=1600}
C {lab_pin.sym} 820 2170 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 780 2200 0 0 {name=l142 lab=trim}
C {lab_pin.sym} 820 2230 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 820 2200 0 1 {name=l144 lab=vdd}
T {complement of N28, holds the capacitance up at low trim} 860 2190 0 0 0.15 0.15 {}
C {res.sym} 1200 2200 0 0 {name=R13 value="\{50k*res_scale\}"}
C {lab_pin.sym} 1200 2170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1200 2230 0 1 {name=l146 lab=mid}
T {midpoint for hold} 1260 2190 0 0 0.15 0.15 {}
C {res.sym} 0 2400 0 0 {name=R14 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 2370 0 1 {name=l147 lab=mid}
C {lab_pin.sym} 0 2430 0 1 {name=l148 lab=vss}
T {midpoint for hold} 60 2390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 2400 0 0 {name=N30 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 420 2370 0 1 {name=l149 lab=trim}
C {lab_pin.sym} 380 2400 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 420 2430 0 1 {name=l151 lab=mid}
C {lab_pin.sym} 420 2400 0 1 {name=l152 lab=vss}
T {hold switch} 460 2390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 2400 0 0 {name=N31 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 2370 0 1 {name=l153 lab=low0}
C {lab_pin.sym} 780 2400 0 0 {name=l154 lab=hold}
C {lab_pin.sym} 820 2430 0 1 {name=l155 lab=low4}
C {lab_pin.sym} 820 2400 0 1 {name=l156 lab=vss}
T {equalises the filters while held, so release after a clock gap gives no kick} 860 2390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 2600 0 0 {name=N32 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 20 2570 0 1 {name=l157 lab=qr}
C {lab_pin.sym} -20 2600 0 0 {name=l158 lab=rel}
C {lab_pin.sym} 20 2630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l160 lab=vss}
T {in series with N21, so the integrator stops while rel and search are both low and trim keeps its level} 60 2590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 2800 0 0 {name=N36 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 20 2770 0 1 {name=l173 lab=qr}
C {lab_pin.sym} -20 2800 0 0 {name=l174 lab=search}
C {lab_pin.sym} 20 2830 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l176 lab=vss}
T {as N32, for the search at mid-window} 60 2790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 2600 0 0 {name=N33 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 2570 0 1 {name=l161 lab=runb}
C {lab_pin.sym} 380 2600 0 0 {name=l162 lab=rel}
C {lab_pin.sym} 420 2630 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 420 2600 0 1 {name=l164 lab=vss}
T {nor of rel and search} 460 2590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 2800 0 0 {name=N37 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 2770 0 1 {name=l177 lab=runb}
C {lab_pin.sym} 380 2800 0 0 {name=l178 lab=search}
C {lab_pin.sym} 420 2830 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 420 2800 0 1 {name=l180 lab=vss}
T {nor of rel and search} 460 2790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 2600 0 0 {name=N34 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 2570 0 1 {name=l165 lab=rm}
C {lab_pin.sym} 780 2600 0 0 {name=l166 lab=rel}
C {lab_pin.sym} 820 2630 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 820 2600 0 1 {name=l168 lab=vdd}
T {nor of rel and search} 860 2590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 2800 0 0 {name=N38 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 2770 0 1 {name=l181 lab=runb}
C {lab_pin.sym} 780 2800 0 0 {name=l182 lab=search}
C {lab_pin.sym} 820 2830 0 1 {name=l183 lab=rm}
C {lab_pin.sym} 820 2800 0 1 {name=l184 lab=vdd}
T {nor of rel and search} 860 2790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 2600 0 0 {name=N35 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1220 2570 0 1 {name=l169 lab=low0}
C {lab_pin.sym} 1180 2600 0 0 {name=l170 lab=runb}
C {lab_pin.sym} 1220 2630 0 1 {name=l171 lab=low4}
C {lab_pin.sym} 1220 2600 0 1 {name=l172 lab=vss}
T {as N31, equalises the filters while stopped} 1260 2590 0 0 0.15 0.15 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ph0}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=ph4}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=hold}
C {ipin.sym} -400 -125 0 0 {name=p7 lab=rel}
C {ipin.sym} -400 -110 0 0 {name=p8 lab=search}
C {opin.sym} -400 -95 0 0 {name=p4 lab=trim}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
