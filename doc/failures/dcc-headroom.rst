Transconductor output left saturation
=====================================

With an NMOS-input transconductor after the preamplifier, the transconductor's gates sat at 0.44 V and its tail near 0.24 V, so the output device entered triode for trim below about 0.34 V.
The rx bench at tt measured an output conductance of 1.3 µS and a residual of 0.96 ps for 0.1 V of trim.
The transconductor now has a PMOS input pair and an NMOS mirror, which keeps both output devices saturated from 0.1 V to 0.54 V.
