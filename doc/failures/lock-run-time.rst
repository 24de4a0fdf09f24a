Lock run stopped by its time-out
================================

The first lock runs with the register block and the bench-side wrapper were stopped by signoff after 60 minutes at tt and ss, during the transient. The wrapper's register writes, the control transfers to clk625, the 16 cycles of START and the release's 4 equal samples put the release about 70 ns into the run, against about 5 ns with the earlier strap-driven logic, and a nanosecond of the whole DLL costs about 30 s of CPU at a 2 ps ceiling (KLU, 3.6 Newton iterations a time point, 11 ms a load of the matrix). The bus clock was raised from 500 to 800 MHz and KLU replaced the default solver (about 10% faster in a 1 ns test), and the bench's time-out was raised. From the measured rate, a corner still needs about an hour of CPU (about 10 minutes of preset reads and 50 minutes for the 100 ns run), which is open.

Since then the bench's logic wrapper runs the register writes, RESET and the first 12 cycles of START on a bench clock, so the release comes at about 17 ns and a 47 ns run takes about 30 CPU minutes a corner (loop notes, runs build/s4 and the fresh-clone CI run of commit a60a6b8, transistors).
