Band 0 too slow at ss with the product's tap loads
==================================================

With every tap loaded by the product's own cells (next stage, detector buffer, order samplers, dcc inputs, interpolator and output buffer) and the first redraw of the band load, band 0 at the ss window top (vctrl = 0.465 V) read 86.9 ps against the 80 ps that keeps 100 ps inside the window. Lowering the bias degeneration from 6.67 to 5 kohm only brought it to 83.9 ps, because at the window top the 8-fin inverters in series with the starving devices limit the current.

The starving devices went from 48 to 60 fins and the inverters from 8 to 10 fins, with rbias unchanged (each starving device is now ten times its diode, so the pump's reference is unchanged). Band 0 at the ss window top then read 72.5 ps in an exploratory point transient, and 69.8 ps in the line bench at ss with the final band load (transistors).
