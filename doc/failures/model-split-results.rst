Operating-point results split by warnings
=========================================

At ff the model bench stopped with "no capacitance at 0.37313 V" although ngspice had computed it (build/final_ff). The deck echoes each result on a line of its own, and a singular-matrix warning of the next operating point, written to stderr, landed in the middle of that line, because both streams went to one log. ngspice's stderr now goes to a file of its own beside the log, and the bench looks for abort messages in both.
