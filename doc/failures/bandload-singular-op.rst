Band loads leave no operating point with a band bit high
========================================================

A band load is a PMOS capacitor whose drain, source and body all sit on the band bit. With the bit high the channel is on with no voltage across it, and ngspice reports a singular matrix at the device's internal drain and thermal nodes. Small decks converge through gmin stepping, but the interpolator bench with the line in band 1 lost its operating point at ff ("Transient op failed") in the first whole sign-off run, and the whole DLL deck could not find one at all. The body was first tied to vss, which forward-biased it with the bit high, and is now on the band bit, which did not cure the singular nodes. The lock deck therefore starts from bias levels with ``uic``. The planned fix is a switch in series with an ideal capacitor and a high-value bleed resistor, so that no device has all its terminals but the gate on one node. It is listed as open.

The band load is now an NMOS capacitor with its gate on the tap and its channel on a node that an NMOS switch grounds, with a 1 Mohm bleed from that node to the tap, so no device has every terminal but its gate on one node. An operating point of pre, line and rbias converged at all eight band codes at tt, ss and ff, every point of the line bench found one, and the interpolator bench at ff ran to the end (0.15 fF wire loads, transistors). ngspice still warns of singular internal nodes in the capacitors and converges through gmin stepping. The whole DLL deck still starts with ``uic``, for the divider's reason given in the loop notes.
