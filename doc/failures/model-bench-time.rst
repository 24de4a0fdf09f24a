Model bench over its time limit
===============================

The first run of the model bench at tt was stopped by signoff after its 10 minutes, while it was still in the line sweep. The sweep runs the whole product at every band and vctrl point, because the line must be loaded by the product's own cells, and it took about 20 minutes of wall time and 12 of CPU on the loaded machine. The bench's entry now allows 40 minutes. The whole bench used 22.6 CPU minutes at tt, of which the line sweep took about half, the three pump sweeps a fifth and the rx bench's dcc runs a fifth.
