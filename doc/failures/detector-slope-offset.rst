Detector offset from unequal input slopes
=========================================

With the line, detector buffers and PFD on transistors and the pump still behavioural (``loop_swap.sp`` step 2, tt), the loop settled with ph0 7.5 ps early. The detector's ref input came from a strong inverter with sharp edges while ph0 came from a starved stage, so the two matched buffers switched at different points of their edges. Step 3 with the transistor pump settled at the same offset. The line is now fed through one more starved stage with its own band loads, and ref is taken after it, so both detector inputs have starved edges. The lock run at tt then settled with 2.6 ps of static error, and in the interpolator bench at tt the spacing error of the eight-phase codes fell from 4.9 ps to 2.5 ps and the INL from 1.24 to 0.79 LSB.
