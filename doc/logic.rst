Control logic
=============

The control logic runs on clk625, the 625 MHz output of the divide-by-8, and
starts every acquisition of the delay line from minimum delay. It holds the
pump's force switch on vctrl, releases the phase detector on the side that
leads, declares a first lock from the window flops and restarts when the phase
order samplers report a wrong order. The band and interpolator code come from
straps, which stand in for the register block's reset values until that block
exists.

The RTL is in ``rtl/``. ``lulvane_logic`` is the top level for cosimulation and
contains a reset synchroniser, a two-flop synchroniser for every asynchronous
input, the sequencer ``lulvane_seq`` and the code mapping ``lulvane_pi_map``.

Sequencer
---------

The reset input ``rst_n`` clears the logic asynchronously and is released
through two flops on clk625. Every output of the sequencer is a flop loaded
from the next state, so each control changes exactly on a clock edge and
never glitches.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - force_top
     - rel
     - Exit
   * - 0
     - RESET
     - 1
     - 0
     - reset released and enable: START, or RELEASE with start_preset
   * - 1
     - START
     - 1
     - 0
     - after 16 cycles: RELEASE
   * - 2
     - RELEASE
     - 0
     - 0
     - next cycle: ACQUIRE
   * - 3
     - ACQUIRE
     - 0
     - 1
     - 128 consecutive in-window samples: LOCKED
   * - 4
     - LOCKED
     - 0
     - 1
     - none yet
   * - 5
     - RESTART
     - 1
     - 0
     - next cycle: START
   * - 6
     - FALSE_LOCK
     - 0
     - 0
     - reset or enable low

A sample is in the window when both win_early and win_late are low. In ACQUIRE
and LOCKED the order bits are watched, and when any of them is 1 in 4
consecutive samples the sequencer leaves for RESTART (auto_restart = 1) or
FALSE_LOCK (auto_restart = 0). Both set false_lock, which is cleared only by
reset. The restart output is high for the one cycle spent in RESTART. Enable
low returns every state to RESET.

lead_q is loaded from the synchronised early/late bit on the edge that enters
RELEASE, and rel rises one cycle later, so the retimer sees a settled side
select before the detector is enabled. dcc_hold is high in RESET only. The
locked output is high in LOCKED.

From the edge at which ``rst_n`` rises, force_top falls on the 19th rising
edge of clk625 and rel rises on the 20th (two edges of reset release, one to
leave RESET and 16 in START). An order fault is seen two cycles after it
reaches the logic because of the synchroniser.

With start_preset = 1 the sequencer goes from RESET straight to RELEASE, and
force_top stays low through reset as well, because a forced vctrl would
overwrite the preset that the characterisation starts from. The force is
unmasked by the first restart, so a restart still starts from minimum delay.
Note that the synchronisers have no reset, so the lead bit latched at the
first release is a live sample even when the clock only starts with reset
released.

Input and output vectors
------------------------

The cosimulated module has one input vector ``din[24:0]`` and one output
vector ``dout[24:0]``. Bits 2 to 12 of ``din`` pass a two-flop synchroniser.
The straps are static and are taken as they are.

.. list-table:: din
   :header-rows: 1

   * - Bits
     - Signal
     - Meaning
   * - 0
     - clk625
     - logic clock
   * - 1
     - rst_n
     - reset, active low, asynchronous assert
   * - 2
     - lead
     - early/late flop, 1 when ph0 leads ref
   * - 3
     - win_early
     - window flop, ph0 early beyond the window
   * - 4
     - win_late
     - window flop, ph0 late beyond the window
   * - 12:5
     - order[7:0]
     - phase order samplers, 0 in the right order
   * - 13
     - start_preset
     - strap, skip the forced start
   * - 14
     - enable
     - strap
   * - 15
     - auto_restart
     - strap, restart on a wrong order instead of stopping
   * - 18:16
     - band_preset[2:0]
     - strap
   * - 24:19
     - code_preset[5:0]
     - strap, interpolator code

.. list-table:: dout
   :header-rows: 1

   * - Bits
     - Signal
     - Meaning
   * - 0
     - force_top
     - pulls vctrl to the top of the pump's window
   * - 1
     - rel
     - phase detector release to the retimer
   * - 2
     - lead_q
     - early/late decision latched at release, to the retimer
   * - 3
     - dcc_hold
     - holds the duty-correction trim at its centre
   * - 6:4
     - band[2:0]
     - line band, equal to band_preset
   * - 8:7
     - sel_even[1:0]
     - interpolator even phase select
   * - 10:9
     - sel_odd[1:0]
     - interpolator odd phase select
   * - 18:11
     - w[7:0]
     - interpolator weight, thermometer code
   * - 19
     - locked
     - first lock flag
   * - 20
     - false_lock
     - sticky, set by a wrong order
   * - 21
     - restart
     - one-cycle pulse on each restart
   * - 24:22
     - state
     - sequencer state code

Interpolator code
-----------------

A select value s picks ph(2s) on the even side and ph(2s+1) on the odd side.
A code c selects the pair p = c >> 3 and the step k = c & 7. An even pair
p = 2e sets sel_even = sel_odd = e and n = k. An odd pair p = 2o + 1 sets
sel_odd = o and sel_even = (o + 1) mod 4 with n = 8 - k. The weight is the thermometer code of n (w[i] = 1 for i < n), the
number of unit cells on the odd phase. One unit cell moves per code step, and
at codes 7 to 8 and 63 to 0 the even select changes while its weight is zero.
The select and weight are combinational from the strap for now.

.. list-table::
   :header-rows: 1

   * - Code
     - sel_even
     - sel_odd
     - w
   * - 0
     - 0
     - 0
     - 00000000
   * - 7
     - 0
     - 0
     - 01111111
   * - 8
     - 1
     - 0
     - 11111111
   * - 15
     - 1
     - 0
     - 00000001
   * - 16
     - 1
     - 1
     - 00000000
   * - 63
     - 0
     - 3
     - 00000001

Cosimulation
------------

The logic runs inside ngspice through the ``d_cosim`` code model with Icarus.
The image is built from the project root with::

   mkdir -p build/rtl
   iverilog -g2012 -s lulvane_logic -o build/rtl/lulvane_logic.vvp rtl/*.sv

A deck instantiates it as follows (node names are examples)::

   .model adc_buff adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
   .model dac_buff dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
   .model lulvane_cosim d_cosim simulation="ivlng"
   + sim_args=["$ROOT/build/rtl/lulvane_logic.vvp"] delay=5p
   aadc [clk625 rst_n lead ... ] [din0 din1 ... din24] adc_buff
   acosim [din24 din23 ... din0] [dout24 dout23 ... dout0] lulvane_cosim
   adac [dout0 dout1 ... dout24] [force_top rel ... ] dac_buff

These points must be kept:

* ``d_cosim`` gives the first node of a vector to the most significant bit of
  the Verilog port, so both of its vectors are written from bit 24 down to
  bit 0. Written the other way, clk625 lands on ``din[24]`` and nothing
  happens.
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
     - the self-checking testbench ``tests/rtl/tb_lulvane_logic.sv`` in
       Icarus, the cosimulation image build and a Verilator lint
     - failures = 0
   * - ``tests/test_rtl_reset.py``
     - the counting of the reset bench on known strings, and the bench itself
     - passed
   * - bench reset (``benches/reset_x.py``)
     - reset held with the synchronised inputs unknown and the straps low or
       high, with every input low, and reset released with every input low
     - unknown_outputs = 0
   * - bench cosim (``benches/cosim_smoke.sp``)
     - the image in ngspice with kit buffers and tie cells at tt, ss and ff
     - see below

The testbench checks reset, the 16-cycle forced start and the 19-cycle release
time, the lead latch with lead at 1 and at 0, a preset start, lock after 128
samples and a count restarted by one out-of-window sample, three wrong order
samples without a restart and four with a restart on each of the eight order
bits, a wrong order in LOCKED, a stop in FALSE_LOCK, disable, and the code
mapping at codes 0, 7, 8, 15, 16 and 63. Mutations of the order reduction, the
lead latch, the start length, the order count, the sticky flag, the even
select and the thermometer were each caught.

The smoke deck drives a 625 MHz pulse through a kit buffer as clk625, a
reset ramp through a kit buffer as rst_n, and the straps and idle detector
bits from kit tie cells (band 3, code 21, lead 1). Every output drives a kit
buffer loaded with 1 fF. It prints ``cosim_ok = 1`` when force_top falls
within 400 ps after the 19th clock edge after reset, rel rises within 400 ps
after the 20th, dcc_hold falls in between, and the 25 outputs at the end of
the run form the expected word. The delays are from the clock buffer's output
to the output buffers' outputs, through the bridges and the logic.

.. list-table::
   :header-rows: 1

   * - Corner
     - cosim_ok
     - force_delay_ps
     - rel_delay_ps
   * - tt
     - 1
     - 31.8
     - 30.4
   * - ss
     - 1
     - 39.3
     - 36.4
   * - ff
     - 1
     - 25.1
     - 24.4

A run takes about 3 minutes at tt and about 5 minutes at ss and ff on a
loaded machine.

Not built yet
-------------

The band search, the acquire time-out, loss-of-lock counting, the restart and
time-out counters with CAL_FAIL, the no_clock path, interpolator stepping with
the ordering of select and weight changes, the register block and its clock
domain crossings are left for later. The three-bit state code holds the seven
states built now and cannot also hold SEARCH and CAL_FAIL, so the state field
of ``dout`` must widen when they are added. The logic bench that closes its
loops around the model (figure ``logic.failures``) and the flow have not been
written.
