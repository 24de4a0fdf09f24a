Ideal band capacitors spread the slow end over corners
======================================================

The first redraw of the band load put an ideal capacitor (1, 2 and 4 fF times ``cap_scale``) in series with each switch. With the product's tap loads, band 7 at vctrl = 0.2 V and 3 GHz read 197 ps at ff, but at ss its delay was still rising past 307 ps and ph4 swung only to 76% of the supply, so the range's slow end could not be measured there. The ideal capacitors carry the ±20% passive spread on top of the transistors' spread, which widened the slow end by about 1.6 between ss and ff.

Each capacitor is now an nmos_slvt device (84 nm, 6, 12 and 24 fins) with its gate on the tap and its channel on the switch node, so its body on vss keeps it clear of the rule that no device may have every terminal but its gate on one node. Band 7 at 0.2 V and 3 GHz then read 236 ps at ff and 227 ps at ss, and ph4 swung to 92% of the supply at both (exploratory point transients of the line bench's deck, transistors).

Note that ngspice still warns of a singular matrix at the internal drain and thermal nodes of these capacitors, whose drain and source share one node. The operating point is then found by gmin stepping: an ``.op`` of the conditioning stage, line and rbias with ideal clock levels converged at every band code at tt, ss and ff, and every point of the line bench found its operating point at tt, ss and ff.
