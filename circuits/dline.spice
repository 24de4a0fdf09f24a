* delay line
.subckt dline ckp ckn vbn vbp band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* stages
xstage1 ckp ckn ph1 ph5 vbn vbp vdd vss dstage
xstage2 ph1 ph5 ph2 ph6 vbn vbp vdd vss dstage
xstage3 ph2 ph6 ph3 ph7 vbn vbp vdd vss dstage
xstage4 ph3 ph7 ph4 ph0 vbn vbp vdd vss dstage

* band loads
xload1 ph1 band0 band1 band2 vss bandload
xload2 ph2 band0 band1 band2 vss bandload
xload3 ph3 band0 band1 band2 vss bandload
xload4 ph4 band0 band1 band2 vss bandload
xload5 ph5 band0 band1 band2 vss bandload
xload6 ph6 band0 band1 band2 vss bandload
xload7 ph7 band0 band1 band2 vss bandload
xload0 ph0 band0 band1 band2 vss bandload

* route loads
croute1 ph1 vss {2f*wire_scale}
croute2 ph2 vss {2f*wire_scale}
croute3 ph3 vss {2f*wire_scale}
croute4 ph4 vss {2f*wire_scale}
croute5 ph5 vss {2f*wire_scale}
croute6 ph6 vss {2f*wire_scale}
croute7 ph7 vss {2f*wire_scale}
croute0 ph0 vss {2f*wire_scale}
croutevbn vbn vss {1f*wire_scale}
croutevbp vbp vss {1f*wire_scale}
.ends dline
