Trim pair skewed ck against ckb
===============================

An NMOS pair that steered a tail current between the amplifier outputs gave 12.6% of duty span but put ck's rising edge 5.8 ps after ckb's falling edge at tt, and 7.4 ps at ss.
The pair sinks common-mode current from both outputs, so every rising output edge is slowed and every falling one is helped.
Trim now shifts the bias of the inp gate through a resistive divider, which moves the input crossing point and both outputs together, and the rx bench at tt then gave a skew of 0.5 ps.
