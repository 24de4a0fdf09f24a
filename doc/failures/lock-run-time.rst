Lock run stopped by its time-out
================================

The first lock runs with the register block and the bench-side wrapper were stopped by signoff after 60 minutes at tt and ss, during the transient. The wrapper's register writes, the control transfers to clk625, the 16 cycles of START and the release's 4 equal samples put the release about 70 ns into the run, against about 5 ns with the earlier strap-driven logic, and a nanosecond of the whole DLL costs about 30 s of CPU at a 2 ps ceiling (KLU, 3.6 Newton iterations a time point, 11 ms a load of the matrix). The bus clock was raised from 500 to 800 MHz and KLU replaced the default solver (about 10% faster in a 1 ns test), and the bench's time-out was raised.

The wrapper then ran the register writes, RESET and the first 12 cycles of START on a bench clock, so the release came at about 17 ns and a 47 ns run with 9 or 10 preset reads took about 34 CPU minutes a corner (runs build/s4 and the fresh-clone CI run of commit a60a6b8, transistors). Of that, the analog blocks spent 17 ns holding their presets and about 10 minutes went to reads.

The wrapper now runs the logic on the bench clock through the whole of START and RELEASE, so the release comes at 3.0 ns, and the run stops a fixed 110 cycles later. The presets take at most six reads, one of them in vctrl steps. The CPU minutes of the runs are in the loop notes.
