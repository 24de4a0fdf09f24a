rusage gives wall-clock time
============================

The decks first summed the "Total analysis time" lines that ``rusage time`` prints, before each reset and at the end, as their CPU minutes. That time is wall-clock time in this ngspice. Two copies of a small deck pinned to one core each read 6.3 s of analysis time for 2.9 s of user and system time, and the pfdcp deck read 5.42 minutes at ss (run build/pf8_ss) while the whole ``signoff sim`` took 5.0 CPU minutes with the machine at a load of 9. The decks now end with a shell call of ``benches/cpu.py``, which finds the ngspice process above it and prints ``cpu_min`` from that process's user and system time in /proc, which is cumulative over resets and includes a d_cosim logic image, because Icarus runs inside the ngspice process.
