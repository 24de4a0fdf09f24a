Stage rise and fall unequal
===========================

With the NMOS and PMOS starving devices at equal current, a stage's falling output was 3 to 7 ps slower than its rising one. Probes of the line bench's product deck at interpolator code 0, near D = 100 ps, read falling delays of 27.9 to 29.2 ps against 22.0 to 23.3 ps rising at ff (band 4, vctrl = 0.36 V, build/b_ff) and 27.4 to 28.6 ps against 24.1 to 25.5 ps at tt (band 3, 0.346 V, build/b_tt), for stages 2 to 4 (transistors). The band capacitors and the interpolator's pair gates are NMOS gates, which hold more charge above mid-swing than below it. A stage turns a skew between its inputs into the opposite skew between its outputs, and the keepers take little of it out, so the true/complement skew alternated down the line and the taps were spaced unevenly.

rbias now gives the NMOS starving devices more current than the PMOS ones through the ratio of N3 to N4. Four ratios were tried at ff in band 4 (falling minus rising delay of stages 2 to 4, transistors):

.. list-table::
   :header-rows: 1

   * - NMOS to PMOS current
     - vctrl
     - Falling minus rising
     - Run
   * - 1.25
     - 0.36 V
     - +2.7 to +3.2 ps
     - build/p2_ff
   * - 1.5
     - 0.33 V
     - +0.4 to +1.0 ps
     - build/p3_ff
   * - 1.6
     - 0.325 V
     - -0.3 to +0.1 ps
     - build/p6_ff
   * - 1.75
     - 0.32 V
     - -1.7 to -0.9 ps
     - build/p4_ff

The runs at 1.25, 1.5 and 1.75 used interpolator code 4, and the one at 1.25 still had the filtered bias of the first isolation try (failure note "Line bias kicked in the ph0 and ph4 slots").

No single ratio balances the stage everywhere, because the imbalance follows the bias level. At 1.6 the falling edge led by 0.8 to 1.3 ps at tt (band 3, 0.335 V, build/p7_tt), 3.2 to 4.5 ps at ss (band 1, 0.30 V, build/p8_ss) and 5.8 to 6.7 ps at ff in band 1 at 0.27 V (build/p9_ff), but lagged by 0.6 to 1.8 ps at ss in band 4 at 0.45 V (build/p10_ss). The ratio of 1.5 is kept. Near the lock points it leaves the falling edge 0.7 to 1.0 ps late at ff (build/a_ff), 0.7 to 1.1 ps early at tt (build/a_tt) and 3.0 to 4.2 ps early at ss (build/a_ss), against 0.1 to 1.2 ps early at ss before the change (build/b_ss). The aim of 0.2 ps at every corner is therefore not met. Every quadrature tap is reached through alternate NMOS and PMOS transitions, so the quadrature error hardly depends on the imbalance, and the odd taps carry it.

The ratio that balances the stage was then found at each corner's lock point with the decoupled bias that was not taken in (failure note "Decoupled line bias not taken in"), by changing N4 alone and moving vctrl to bring D back near 100 ps (development runs of the loaded line, transistors, build/dev of the bias worktree). The table gives falling minus rising delay of stage 1, whose sign alternates down the line.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - NMOS to PMOS current
     - vctrl
     - D
     - Falling minus rising
     - Tap grid error
     - Run
   * - ss, 1
     - 1.5
     - 0.325 V
     - 100.3 ps
     - +6.6 ps
     - 2.71 ps
     - s2_250_ss
   * - ss, 1
     - 1.2
     - 0.348 V
     - 99.6 ps
     - +3.0 ps
     - 1.70 ps
     - q10_ss
   * - ss, 1
     - 1.0
     - 0.370 V
     - 99.2 ps
     - +0.3 ps
     - 1.40 ps
     - q12_ss
   * - tt, 3
     - 1.5
     - 0.344 V
     - 100.6 ps
     - +2.4 ps
     - 1.46 ps
     - s2_250_tt
   * - tt, 3
     - 1.33
     - 0.356 V
     - 99.8 ps
     - +0.2 ps
     - 1.10 ps
     - q9_tt
   * - tt, 3
     - 1.2
     - 0.366 V
     - 99.6 ps
     - -1.8 ps
     - 1.51 ps
     - q10_tt
   * - ff, 4
     - 1.5
     - 0.343 V
     - 100.6 ps
     - -0.2 ps
     - 0.83 ps
     - s2_250_ff

A bias that tracks the balance would need the NMOS to PMOS current ratio at about 1.0 at ss (0.665 V, 100 °C), 1.33 at tt and 1.5 at ff (0.735 V, 0 °C). The imbalance moves by about 12 to 15 ps for a unit of ratio near the balance at tt and ss, so a stage within 0.2 ps needs the ratio within about ±0.015 of its balance at every corner. An open-loop bias is unlikely to hold that, and a slow loop that senses the alternating skew (for example the skew between ph2 and ph6) and trims N4's share is the more likely form. These corners move process, supply and temperature together, so the runs do not show which of them the ratio must follow. Even with the stage balanced, the gap from ph0 to ph1 stays 1.4 to 2.5 ps long and the tap grid error 0.8 to 1.4 ps, so stage 1's input from pre carries an error of its own. Nothing in the product was changed for this.
