Control logic
=============

The control logic runs the acquisition of the delay line on clk625, the 625 MHz
output of the divide-by-8, and holds a register block on the bus clock pclk.
It searches for a band, starts every acquisition from minimum delay, releases
the phase detector on the side that leads, declares lock from the window flops,
restarts when the phase order samplers report a wrong order, and steps the
interpolator toward its target code. The two clocks are asynchronous, and
clk625 stops whenever the forwarded clock is absent.

The RTL is in ``rtl/``. ``lulvane_ctrl`` contains the logic with named ports,
and ``lulvane_logic`` wraps it with one input and one output vector for
cosimulation.

Ports
-----

.. list-table:: lulvane_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk625
     - in
     - 1
     - logic clock from the divider, stops with the forwarded clock
   * - pclk
     - in
     - 1
     - register bus clock (100 MHz)
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released through two
       flops in each clock domain
   * - psel, penable, pwrite
     - in
     - 1 each
     - bus control
   * - paddr
     - in
     - 3
     - register address
   * - pwdata
     - in
     - 16
     - write data
   * - prdata
     - out
     - 16
     - read data, 0 outside a read
   * - pready
     - out
     - 1
     - tied to 1
   * - pslverr
     - out
     - 1
     - write to a read-only field or a value out of range
   * - lead
     - in
     - 1
     - early/late flop, 1 when ph0 leads ref (line short)
   * - win_early, win_late
     - in
     - 1 each
     - window flops, held over each clk625 period, 1 when ph0 is outside the
       window on that side
   * - order
     - in
     - 8
     - phase order samplers, 1 when sampler k sees the wrong order
   * - force_top
     - out
     - 1
     - pump forces vctrl to the window top (minimum delay)
   * - force_mid
     - out
     - 1
     - pump forces vctrl to mid-window
   * - rel
     - out
     - 1
     - phase detector released
   * - lead_q
     - out
     - 1
     - side released first, 1 for ph0
   * - dcc_hold
     - out
     - 1
     - duty-correction trim held at its centre
   * - band
     - out
     - 3
     - active band, 0 is the fastest
   * - sel_even, sel_odd
     - out
     - 2 each
     - interpolator phase selects
   * - weight
     - out
     - 8
     - thermometer-coded unit cells on the odd phase
   * - locked
     - out
     - 1
     - lock status pin

lead, win_early, win_late and order pass a two-flop synchroniser on clk625.
Every output except pready, prdata and pslverr is a clk625 flop, and force_top,
force_mid, rel, dcc_hold and locked are also gated by the pclk-side no_clock
flag.

Sequencer
---------

Every acquisition starts from minimum delay in a band chosen for a lock point
near mid-window, and the phase detector is released on the side that leads.
Each output of the sequencer is a flop loaded from the next state, so it
changes on a clk625 edge and never glitches. The state is held in
``sequencer.state`` and the chosen band in ``sequencer.chosen_band``, with
``sequencer.chosen`` set while a band is held.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - force_top
     - force_mid
     - rel
     - dcc_hold
     - Exit
   * - 0
     - RESET
     - 1
     - 0
     - 0
     - 1
     - enable, at least 3 cycles after the reset release, and no control
       set left to send: SEARCH, or START with auto_band = 0
   * - 1
     - SEARCH
     - fallback read
     - trial reads
     - 0
     - 0
     - band chosen: START; band 0 late at the window top: CAL_FAIL
   * - 2
     - START
     - 1, 0 with a preset start
     - 0
     - 0
     - 0
     - after 16 cycles: RELEASE
   * - 3
     - RELEASE
     - 0
     - 0
     - 0
     - 0
     - 4 equal early/late samples, or 32 cycles: ACQUIRE
   * - 4
     - ACQUIRE
     - 0
     - 0
     - 1
     - 0
     - lock count reached and the dcc settled: LOCKED; wrong order: RESTART
       (FALSE_LOCK with auto_restart = 0); time-out: RESTART
   * - 5
     - LOCKED
     - 0
     - 0
     - 1
     - 0
     - 8 samples out of window: START; wrong order: RESTART (FALSE_LOCK
       with auto_restart = 0)
   * - 6
     - RESTART
     - 1
     - 0
     - 0
     - 0
     - next cycle: SEARCH (START with auto_band = 0), or CAL_FAIL on the
       8th restart since the last lock
   * - 7
     - FALSE_LOCK
     - 0
     - 0
     - 0
     - 0
     - enable low
   * - 8
     - CAL_FAIL
     - 1
     - 0
     - 0
     - 0
     - enable low

Enable low returns every state to RESET. RESET, FALSE_LOCK and CAL_FAIL are
left only by their exits in the table. A wrong order means that all eight
order bits read 1 in 4 consecutive samples. At 1.5 periods every sampler reads
wrong with 50 ps of margin, and requiring all eight keeps one stuck sampler
from restarting a correct lock. A sample is in the window when win_early and
win_late are both 0. The lock count is of consecutive in-window samples, and
an out-of-window sample starts it again.

Band search
~~~~~~~~~~~

The search runs with vctrl forced to mid-window and finds the slowest band
that reads early there, by three trial reads from band 4 down. A trial reads
early when the synchronised lead bit is 1 at the last cycle of its dwell and
the order is right, so a wrong order counts as late. A band that reads early
is kept as the lower bound and the next trial adds the next lower bit. When
the three reads leave band 0, band 0 is read once more with vctrl forced to
the window top instead. It is taken if it reads early there and CAL_FAIL
follows if it does not. A band that is early at mid-window is also early at
the top, so the one read at the top decides band 0 in both cases. With the
reset dwell of 64 cycles the search takes 192 cycles, or 256 with the read at
the top.

The chosen band is kept in a register of its own and the band output carries
the trial band only during SEARCH. With auto_band = 0 the search is skipped
and the band follows BAND as written.

Start and release
~~~~~~~~~~~~~~~~~

START forces vctrl to the window top for 16 cycles. With start_preset = 1 the
force is left off for the same 16 cycles on the first start after reset or
enable, so the loop starts from the vctrl that is already there. A restart
always forces the top, because the vctrl left by a wrong lock is no preset.
In RELEASE the force is off and the detector is still disabled. The side is
taken from the early/late bit once it has read the same value in 4
consecutive samples, because the flop shows its start-up state for the first
nanoseconds. lead_q follows the samples in RELEASE and holds the decided side
from ACQUIRE on. If the bit has not settled after 32 cycles, the last sample
is taken, since ph0 and ref are then too close for either side to pair the
wrong edges.

Lock, loss of lock and restarts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ACQUIRE declares lock when the lock count is reached and the dcc's settling
time has passed since its release. The dcc integrates only in the search at
mid-window (force_mid) and while the detector is released (rel, in ACQUIRE and
LOCKED), so its settling time counts only those cycles since hold or no_clock
last returned it to its centre. In START, RELEASE, RESTART and the fallback
read at the window top it keeps its trim and its count. The acquire time-out
counts cycles only after the dcc has settled. A time-out restarts with the
time-out count raised, and a wrong order restarts with false_lock set. Both
raise the restart count. LOCKED clears the count of restarts since the last
lock, and the 8th restart without a lock ends in CAL_FAIL. A loss of lock
returns to START in the chosen band and sets lol.

From reset with the reset TIMING values, lock takes about 350 cycles (0.56 us)
plus the loop's own settling, or 410 cycles with the fallback read. One
time-out and a second search bring this to about 1,200 cycles (1.9 us).

No clock
--------

A stopped forwarded clock also stops clk625, so it is detected on pclk. A
5-bit counter on clk625 toggles its top bit every 16 cycles, and pclk samples
that bit through a two-flop synchroniser. When it has not changed for 32 pclk
cycles (0.32 us at 100 MHz) no_clock is set. It clears on the first change
after the clock returns. no_clock resets to 0. With clk625 between 375 and
625 MHz it cannot be set while pclk runs between 40 and 600 MHz (up to 1.1 GHz
when clk625 runs at 625 MHz).

no_clock gates the outputs directly, without waiting for clk625: rel, force_mid
and locked are forced low, and force_top and dcc_hold high. Note that these
five outputs therefore have a combinational path from a pclk flop. When the
clock returns, the sequencer sees no_clock through its own synchroniser and
goes to START in the chosen band, or to SEARCH from its first trial if no band
is chosen yet, and stays there until no_clock clears. RESET, FALSE_LOCK and
CAL_FAIL are kept.

Interpolator
------------

The present code steps one LSB every 4 clk625 cycles toward the target, the
short way round the 64 codes (up when the target is 1 to 32 codes above).
A select value s picks ph(2s) on the even side and ph(2s+1) on the odd side.
A code c selects the pair p = c >> 3 and the step k = c & 7. An even pair
p = 2e sets sel_even = sel_odd = e and n = k. An odd pair p = 2o + 1 sets
sel_odd = o and sel_even = (o + 1) mod 4 with n = 8 - k. The weight is the
thermometer code of n (weight[i] = 1 for i < n), the number of unit cells on
the odd phase.

sel_even, sel_odd and weight are registers of their own and follow the
present code one change an edge. A select moves only while its side carries
no unit (sel_even with weight = 0xff, sel_odd with weight = 0x00) and has
priority over the weight, so the order depends on the direction.

.. list-table::
   :header-rows: 1

   * - Step
     - First edge
     - Second edge
   * - 7 to 8
     - weight 0x7f to 0xff
     - sel_even 0 to 1
   * - 8 to 7
     - sel_even 1 to 0
     - weight 0xff to 0x7f
   * - 15 to 16
     - weight 0x01 to 0x00
     - sel_odd 0 to 1
   * - 16 to 15
     - sel_odd 1 to 0
     - weight 0x00 to 0x01
   * - 63 to 0
     - weight 0x01 to 0x00
     - sel_odd 3 to 0
   * - 0 to 63
     - sel_odd 0 to 3
     - weight 0x00 to 0x01

The other boundaries follow the same pattern. Inside a pair the weight moves
by one unit a step.

Registers
---------

The registers are 16 bits wide at addresses 0x0 to 0x7. pready is always 1 and
a transfer takes the usual setup and access cycles. A write is refused with
pslverr, and changes nothing, when it sets a bit of a read-only field or a
reserved bit, or when a field is out of range. Reads never fail. Every address
is decoded, so no address is unknown.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Field
     - Access
     - Reset
   * - 0x0
     - CTRL
     - 0
     - enable
     - RW
     - 1
   * -
     -
     - 1
     - auto_band
     - RW
     - 1
   * -
     -
     - 2
     - auto_restart
     - RW
     - 1
   * -
     -
     - 3
     - start_preset
     - RW
     - 0
   * - 0x1
     - BAND
     - 2:0
     - manual band on write, active band on read
     - RW
     - 0
   * -
     -
     - 3
     - chosen (a band is held from a search or from the manual band)
     - R
     - 0
   * -
     -
     - 6:4
     - manual band as written
     - R
     - 0
   * - 0x2
     - PI
     - 5:0
     - target code on write, present code in Gray on read
     - RW
     - 0
   * -
     -
     - 13:8
     - target code as written
     - R
     - 0
   * - 0x3
     - STATUS
     - 0
     - locked
     - R
     - 0
   * -
     -
     - 1
     - lol, set on each loss of lock
     - W1C
     - 0
   * -
     -
     - 2
     - false_lock, set on each wrong order in ACQUIRE or LOCKED
     - W1C
     - 0
   * -
     -
     - 3
     - cal_fail
     - R
     - 0
   * -
     -
     - 4
     - no_clock
     - R
     - 0
   * -
     -
     - 5
     - busy, a control update is on its way to clk625
     - R
     - 0
   * -
     -
     - 11:8
     - state (codes in Sequencer)
     - R
     - 0
   * -
     -
     - 15:12
     - restarts since the last lock
     - R
     - 0
   * - 0x4
     - COUNT
     - 4:0
     - restarts
     - R
     - 0
   * -
     -
     - 9:5
     - time-outs
     - R
     - 0
   * -
     -
     - 14:10
     - loss-of-lock events
     - R
     - 0
   * - 0x5
     - ORDER
     - 7:0
     - order sampler bits
     - R
     - 0
   * -
     -
     - 8
     - win_early
     - R
     - 0
   * -
     -
     - 9
     - win_late
     - R
     - 0
   * -
     -
     - 10
     - lead
     - R
     - 0
   * - 0x6
     - TIMING
     - 3:0
     - search dwell, in units of 16 cycles, 0 refused
     - RW
     - 4
   * -
     -
     - 7:4
     - lock count, in units of 16 samples, 0 refused
     - RW
     - 8
   * -
     -
     - 11:8
     - acquire time-out, in units of 64 cycles, 0 refused
     - RW
     - 8
   * -
     -
     - 15:12
     - dcc settling time, in units of 32 cycles
     - RW
     - 6
   * - 0x7
     - ID
     - 15:0
     - 0x4C56
     - R
     - 0x4C56

The TIMING fields count clk625 cycles. Their reset values give a dwell of 64
cycles, a lock count of 128 samples, a time-out of 512 cycles and a dcc
settling time of 192 cycles (0.31 us at 625 MHz). The COUNT fields count since
reset and wrap at 32. They are read as binary numbers and the PI present code
is read in Gray code.

Clock crossings
---------------

rst_n is asserted asynchronously and released through two flops in each
domain, and every flop of a domain, synchronisers included, is reset from
that domain's released reset. Every synchroniser is an instance of
``lulvane_sync``.

CTRL, BAND, PI and TIMING cross to clk625 together as one 29-bit word. A write
marks the set dirty. When no transfer is outstanding, the pclk side copies the
set into a held word and toggles a request, which clk625 takes through two
flops. clk625 then loads the held word and toggles an acknowledge back. The
held word does not change until the acknowledge has returned, and a write in
the meantime leaves the set dirty, so its newest value is sent next. Two writes
made while clk625 is stopped therefore both arrive when it returns, in one or
two transfers. STATUS.busy is set while the set is dirty or a transfer is
outstanding.

The pclk side's busy flag also crosses to clk625 through two flops, and RESET
is left only when it is clear and no transfer is pending. Registers written in
any order while clk625 is stopped are therefore all taken before RESET is left.
With clk625 running, CTRL is written with enable low first, then the other
registers, then CTRL with enable high, so that RESET is not left between two
writes.

Status returns to pclk in three ways. The three counters move at most once
in hundreds of cycles, so they are Gray-coded on clk625 and cross bit by bit.
The state, the active band, the chosen flag, the restarts since the last lock,
locked, cal_fail and the PI present code (in Gray code) cross together as one
snapshot, which clk625 captures and sends by request and acknowledge as often
as the handshake allows (about every 3 pclk cycles). The code steps every
6.4 ns at 625 MHz, faster than pclk samples, so it cannot cross bit by bit as
Gray code. The state field and cal_fail of STATUS come from the same snapshot
word, so every read gives cal_fail = 1 with state CAL_FAIL and cal_fail = 0
with any other state. Both lag the sequencer by the same few pclk cycles. The
detector bits and a toggle for each false-lock event cross bit by bit. lol and
false_lock are set on pclk when the loss-of-lock count or the false-lock toggle
changes.

Input and output vectors
------------------------

``lulvane_logic`` has two input ports and two output ports, because the Icarus
shim of ``d_cosim`` carries at most 32 bits a port. ``din`` and ``dout`` hold
the clocks, reset and analog signals, and ``bus_in`` and ``bus_out`` the
register bus.

.. list-table:: din[13:0]
   :header-rows: 1

   * - Bits
     - Signal
   * - 0
     - clk625
   * - 1
     - pclk
   * - 2
     - rst_n
   * - 3
     - lead
   * - 4
     - win_early
   * - 5
     - win_late
   * - 13:6
     - order[7:0]

.. list-table:: bus_in[21:0]
   :header-rows: 1

   * - Bits
     - Signal
   * - 0
     - psel
   * - 1
     - penable
   * - 2
     - pwrite
   * - 5:3
     - paddr[2:0]
   * - 21:6
     - pwdata[15:0]

.. list-table:: dout[20:0]
   :header-rows: 1

   * - Bits
     - Signal
   * - 0
     - force_top
   * - 1
     - force_mid
   * - 2
     - rel
   * - 3
     - lead_q
   * - 4
     - dcc_hold
   * - 7:5
     - band[2:0]
   * - 9:8
     - sel_even[1:0]
   * - 11:10
     - sel_odd[1:0]
   * - 19:12
     - weight[7:0]
   * - 20
     - locked

.. list-table:: bus_out[17:0]
   :header-rows: 1

   * - Bits
     - Signal
   * - 15:0
     - prdata[15:0]
   * - 16
     - pready
   * - 17
     - pslverr

Lock wrapper
~~~~~~~~~~~~

``benches/lock_logic.sv`` is bench code for the transistor lock deck. It
contains ``lulvane_logic`` and a bus master that writes the straps from its
own input vector, so the deck can start from preset codes. The master runs on
pclk and makes three writes back to back from the second pclk edge after rst_n
rises: BAND, PI and CTRL. clk625 is passed to the logic only after the writes,
so RESET is left on the strapped values.

With the start_preset strap set, the wrapper holds force_top, force_mid, rel
and dcc_hold low on its outputs until the logic has left RESET. This is bench
behaviour, which stands for a vctrl and trim loaded before the run, and the
product itself forces and holds in RESET. pclk should run at 625 MHz (the
deck's clk625 may drive it). With pclk at 625 MHz, rel rises 45 clk625 cycles
after rst_n in Icarus with start_preset set and auto_band low
(``tests/rtl/tb_lock_logic.sv``).

.. list-table:: lock_logic din
   :header-rows: 1

   * - Bits
     - Signal
   * - 0
     - clk625
   * - 1
     - pclk
   * - 2
     - rst_n
   * - 3
     - lead
   * - 4
     - win_early
   * - 5
     - win_late
   * - 13:6
     - order[7:0]
   * - 14
     - enable
   * - 15
     - auto_band
   * - 16
     - auto_restart
   * - 17
     - start_preset
   * - 20:18
     - band[2:0]
   * - 26:21
     - code[5:0]

.. list-table:: lock_logic dout
   :header-rows: 1

   * - Bits
     - Signal
   * - 20:0
     - as ``dout`` of ``lulvane_logic``, with the preset hold applied
   * - 21
     - configured, the writes are made and clk625 is passed on
   * - 25:22
     - state[3:0]

Cosimulation
------------

The logic runs inside ngspice through the ``d_cosim`` code model with Icarus.
``make rtl`` builds ``build/rtl/lulvane_logic.vvp`` and
``build/rtl/lock_logic.vvp``. A deck instantiates the logic as follows (node
names are examples)::

   .model adc_buff adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
   .model dac_buff dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
   .model lulvane_cosim d_cosim simulation="ivlng"
   + sim_args=["$ROOT/build/rtl/lulvane_logic.vvp"] delay=5p
   aadc [clk625 pclk rst_n ... psel ... ] [in0 in1 ... in35] adc_buff
   acosim [in13 ... in0 in35 ... in14] [out20 ... out0 out38 ... out21] lulvane_cosim
   adac [out0 out1 ... out38] [force_top force_mid ... ] dac_buff

These points must be kept:

* ``d_cosim`` fills the ports of the module in their order and gives the first
  node of each port to its most significant bit, so the nodes of each port are
  written from its top bit down. No port may be wider than 32 bits.
* ``simulation="ivlng"`` is found in the ngspice library directory, together
  with ``ivlng.vpi`` and ``libvvp.so``. ``sim_args`` names the ``.vvp`` image.
  Under signoff, ``$ROOT/...`` is replaced by a link in the run folder
  (``./cosimNNN``), so the image must be built before the bench runs.
* ``delay`` of ``d_cosim`` and the edges and delays of both bridges default to
  1 ns and must be set as above.
* ivlng drives every input to 0 when the simulation starts. The change from
  the unknown start value is the event that resets the logic, so ``rst_n``
  must be low at time zero.
* The deck needs ``.options vntol=1e-5 abstol=1e-10``. With the default
  tolerances the operating point of the kit's buffer and tie cells fails at
  tt, and a transient step takes about twenty iterations.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Test
     - What it runs
     - Result
   * - ``tests/test_rtl.py``
     - the testbenches ``tests/rtl/tb_lulvane_logic.sv`` and
       ``tests/rtl/tb_lock_logic.sv`` in Icarus, the cosimulation image build
       and a Verilator lint
     - failures = 0
   * - ``tests/test_rtl_reset.py``
     - the counting of the reset bench on known strings, and the bench itself
     - passed
   * - bench reset (``benches/reset_x.py``)
     - reset held with no clock, with the detector bits unknown, with every bus
       input high and with every input low, then reset released with every
       input low
     - unknown_outputs = 0
   * - bench cosim (``benches/cosim_smoke.sp``)
     - the image in ngspice with kit buffers and tie cells at tt, ss and ff
     - see below
   * - yosys (run by hand)
     - ``read_verilog -sv`` and ``read_slang`` of ``rtl/*.sv``, then
       ``synth -top lulvane_logic``
     - no errors, no latches, 1,273 cells with 363 flops, every flop with an
       asynchronous reset

The logic testbench runs the product top with clk625 at 625 MHz and pclk at
100 MHz. It checks the reset values of the outputs and registers, a search at
the reset dwell (192 cycles, slowest early band taken), the fallback read at
the window top with band 0 taken and with CAL_FAIL, a wrong order read as
late, the 16-cycle start with and without start_preset, the release side
after a toggling early/late bit, lock after 128 samples and after the dcc's
settling time, loss of lock after 8 samples and not after 7, a restart on 4
wrong-order samples and none on 3 or with any one sampler right, a time-out
after 64 cycles, CAL_FAIL on the 8th restart, FALSE_LOCK with auto_restart low
kept through a clock stop, the no_clock gating of the outputs within 36 pclk
cycles, a return through START in the chosen band, a gap during the search,
two writes made while clk625 is stopped (also BAND before CTRL from reset),
every refused write, and the interpolator stepping both ways across codes 7
to 8 and 63 to 0. Monitors
count select and weight changes on one edge, a select moved while its side
carries units, a weight step of more than one unit, and no_clock set while the
clock runs, and each count must be 0. An order test on any of the eight bits
in place of all eight, a sel_even move without the weight condition, a side
taken from one sample, and rel without the no_clock gate each make the
testbench fail.

Under ``tests/faults/order_bit.patch`` the sequencer's order test reads
win_late in place of order[7]. A false lock then reads in window and right
order, so it is declared as lock, and the logic testbench's case with
auto_restart low fails.

The smoke deck drives a 625 MHz pulse through a kit buffer as clk625, a
100 MHz pulse as pclk and a reset ramp as rst_n, and the detector bits and the
bus from kit tie cells (lead high, the rest low). It prints ``cosim_ok = 1``
when force_top and dcc_hold fall and force_mid rises within 400 ps after the
6th clk625 edge after reset, which is where RESET is left for SEARCH, and
the 39 outputs at the end of the 14 ns run form the expected word
(force_mid, trial band 4, pready). The word is read at the bridge outputs, and
only the three timed outputs drive kit buffers.

The delays below are from the clock buffer's output to the output buffers'
outputs, through the bridges and the logic, in the CI run of 954bd71 (the
cosim bench with the kit cells as schematics). The CPU column is the deck's
cpu_min.

.. list-table::
   :header-rows: 1

   * - Corner
     - cosim_ok
     - force_delay_ps
     - mid_delay_ps
     - hold_delay_ps
     - CPU
   * - tt
     - 1
     - 31.8
     - 30.4
     - 31.8
     - 0.19 min
   * - ss
     - 1
     - 39.3
     - 36.4
     - 39.3
     - 0.18 min
   * - ff
     - 1
     - 25.1
     - 24.4
     - 25.1
     - 0.18 min

Not built yet
-------------

The OpenROAD flow of the logic is not built yet. The self-checking bench that
closes the loops around the model has its own document.
