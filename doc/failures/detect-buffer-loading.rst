Detector buffers loaded unequally
=================================

The early/late flop takes its clock from the ref detector buffer and its data from the ph0 detector buffer.
A flop's clock pin carries 8 fins of gate (its clock inverter and one transistor in each latch) and its data pin 4, so refd carried 4 fins more than fbd, and the loop aligned the more lightly loaded edge.
A second flop with the pins swapped now sits beside it, so each buffer drives one clock pin and one data pin of the pair, and the window flops and delays were mirrored already.
The order bench drives both buffers from one clock into their real loads (detector, PFD and retimer) and prints the two delays.
