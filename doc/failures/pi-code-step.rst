pi code step above 1 LSB
========================

With the line's taps the interpolator bench gave a largest code step of 1.40 LSB at ff and 1.36 LSB at tt, against the plan's aim of 1 LSB. The pi alone on inverter taps gave 1.405 LSB at tt, so the taps were not the cause. The even and odd paths of the pi alone differed by only 0.03 ps at tt, and the 3.6 ps that the older bench reported as a mux skew was the line's tap spacing error.

Two effects were found. With each code held for six periods, the step into a new segment (for example code 15 to 16) was 1.13 to 1.28 LSB, while the steps inside a segment were 0.83 to 1.06 LSB. The unit that empties a side moved the edge further than any other unit. The bench also holds each code for two periods only, so the settled delays of the up and down sweeps differ by up to 0.5 LSB, and any step measured in the direction of travel carries part of that difference. With six periods a code the difference fell from 0.41 to 0.24 LSB in a short sweep.

The summing capacitors went from 2 fF to 4 fF, so the edges of adjacent taps overlap more, and the two end units (unit 0 and unit 7, the first and last to move in every segment) went from 3 fins to 2 fins. The boundary step then fell to 0.76 to 0.99 LSB and the largest step of the short sweep from 1.405 to 1.284 LSB. The remaining steps above 1 LSB lie inside the segments. Note that the 64 steps of a sweep add up to one period, so their mean is exactly 1 LSB and no step can stay at or below 1 LSB unless every step is exactly 1 LSB. The attempts and their figures are listed in Phase interpolator and divide-by-8, section Code step.
