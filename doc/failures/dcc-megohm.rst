A 1 MΩ resistor read as 1 mΩ
============================

The transconductor's tail resistor was written with the suffix M, which SPICE reads as milli, so the tail was shorted and trim drew 100 to 150 µA in the rx bench at tt.
Every megohm value in the receiver and the dcc is now written with meg.
