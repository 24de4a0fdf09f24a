Pump pulled the wrong way after a start from bias levels
========================================================

The first whole-DLL lock runs at tt released the detector on the correct side with the line 55 ps long, yet vctrl fell to 0.04 V, the order samplers read a wrong order and the sequencer restarted. The run starts with ``uic`` from bias levels, and the supply nodes had no initial value, so the pump's 200 fF capacitor from the up-source gate to vdd started with the supply's full step across it. The gate began at 1.13 V, the up source was off and only the down current flowed. The supplies are now in the ``.ic`` list as well, together with both receiver inputs, whose coupling capacitors otherwise start with the wrong charge and kept the receiver from toggling. Seen in ``loop_swap.sp`` step 4 and in the lock bench at tt.
