Line bench found no operating point with the product's cells
============================================================

With the line fed by the receiver and every tap loaded by the product's cells, ngspice found no operating point in any band: gmin and source stepping failed and every node went to NaN. Three causes were separated in exploratory runs at tt. The receiver and the line together failed even with ideal band sources, the order samplers' clocked nodes float at dc, and the divider's dynamic nodes have no dc solution.

The bench now holds the receiver's outputs high during the operating point with ``.ic`` (the input then falls first, so a receiver that settles low at t = 0 only makes that fall early), puts 1 Gohm from every node to ground (``rshunt``, under 1 nA), and leaves out the divider, detector and pump, which hang on ck, refd and fbd and never on a tap.
