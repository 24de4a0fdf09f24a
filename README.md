# Lulvane

Lulvane is the receive-side forwarded-clock DLL of a chiplet accelerator's die-to-die links, designed on the ASAP7 predictive FinFET kit at 0.7 V ±5% and 0 to 100 °C. A self-biased receiver squares the 5 GHz forwarded clock, and a line of four current-starved differential stages, held at half a period by a delay-locked loop, gives eight phases 45° (25 ps) apart. A current-mode interpolator places the sampling clock of the 10 Gb/s double-rate lanes in 64 steps of 3.125 ps, and a TSPC divide-by-8 clocks the control logic at 625 MHz.

The loop starts free of harmonic lock. The sequencer starts every acquisition at minimum delay, the phase detector is released on the leading side, and eight transistor flops sample the taps with one another so that the logic restarts acquisition whenever the phase order is wrong.

## Block diagram

```
ckin_p/n ─▶ rx ─────ref────┬─▶ stage1 ─▶ stage2 ─▶ stage3 ─▶ stage4 ─┐
              ▲            │   ph1/ph5    ph2/ph6    ph3/ph7    ph4/ph0 │
              └─ trim ◀ dcc│◀─ ph0, ph4 (band[2:0] loads on every stage)
                           ├─▶ pfd ◀──── fb = ph0, the inverted line output
                           │    └ up/dn ─▶ cp ─▶ vctrl (cfilt) ─▶ rbias ─▶ vbn, vbp to every stage
                           │               ▲                        └─▶ vbcp (pump current)
                           └─▶ div8 ─▶ clk625 ─▶ logic ◀── order, early/late and window flops
ph0..ph7 ─▶ obuf ×8 ─▶ phase outputs             logic ─▶ band, pi code, force, pfd release
ph0..ph7 ─▶ pi ─▶ obuf ×2 ─▶ sclk, sclkb
```

## Results

`signoff` is the project's sign-off command, installed on this workplace. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` with its reason.

No whole `signoff run` of this revision was made inside its working session, because the lock runs alone take about an hour of CPU a corner (see `doc/cpu_time.rst`), so the table that `scripts/results_table.py` writes from a whole run is not given here. The table below collects the figures of the single-bench runs (`signoff sim ... BENCH --corner C -j 1`) made while each block was designed, on transistors with schematic netlists (0.15 fF on every inner net) unless the source says otherwise. Each block document names its runs. Rows in `signoff/pending` are marked open.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_fast (ps) | ≤ 100 | 52.4 | 69.8 | 40.6 | line bench | met |
| range_slow (ps) | ≥ 166.7 | 236.5 | 225.0 | 232.0 | line bench | met |
| band_overlap (%) | ≥ 10 | 91.3 | 88.4 | 90.8 | line bench | met |
| line_band0_top (ps) | ≤ 80 | 52.4 | 69.8 | 40.6 | line bench | met |
| line_search_middle | 0.25 to 0.75 | 0.49 | 0.43 | 0.46 | line bench | met |
| order_detect | ≥ 1 | 1 | 1 | 1 | order bench | met |
| window_delta (ps) | ≥ 9 | 15.7 | ≥ 19.1 | 13.5 | order bench | met |
| window_in | ≥ 1 | 1 | 0 | 1 | order bench | open |
| pi_inl (LSB) | ≤ 2 | 1.07 | 0.89 | aborted | interp bench (ff sweep aborts, see doc/failures/interp-ff-abort.rst) | open at ff |
| pi_step (LSB) | ≤ 1 | 1.37 | 1.31 | 1.40 | interp bench | open |
| pfd_zero_offset (ps) | -1 to 1 | -1.31 | -1.25 | -1.23 | pfdcp bench | open |
| cp_mismatch (%) | ≤ 5 | 0.69 | 1.50 | 0.68 | pfdcp bench | met |
| cp_tail_headroom (mV) | ≥ 0 | 17.0 | 35.7 | 12.8 | pfdcp bench | met |
| dcc_bw (MHz) | 2 to 5 | 3.23 | 4.17 | 2.98 | rx bench | met |
| bandwidth (MHz) | 40 to 250 | 106.5 | 78.5 | 121.8 | model fitted to transistor benches | met |
| start_order | ≥ 64 | 64 | 64 | 64 | model with the RTL | met |
| lock_time (us) | ≤ 2 | 0.56 | 0.56 | 0.56 | model with the RTL | met |
| logic_bench | ≤ 0 | 0 | | | RTL around the model (input_6g a listed miss) | met |
| reset_x | ≤ 0 | 0 | | | RTL in Icarus | met |
| cosim_chain | ≥ 1 | 1 | 1 | 1 | RTL in Icarus with kit cells | met |
| lock_tt, lock_all (locked) | ≥ 1 | 0 | 0 | 0 | lock bench | missed (lock_tt met in the previous revision) |
| static_error (ps) | ≤ 5 | 1.27 | 3.38 | 0.07 | lock bench | met |
| dj (ps) | ≤ 2 | 0.74 | 1.13 | 0.76 | lock bench | met |
| power (mW) | ≤ 3 | 0.86 | | | lock bench | met |
| lock47_locked | ≥ 1 | 0 | | | lock bench at 47% duty, outside CI | open |

## Documents

| Document | Contents |
|---|---|
| `doc/loop.rst` | loop gain, the lock bench's presets and lock runs |
| `doc/model.rst`, `doc/logic_bench.rst` | the phase-domain model and the logic bench around it |
| `doc/line.rst`, `doc/rx.rst`, `doc/pfdcp.rst`, `doc/order.rst`, `doc/interp.rst`, `doc/logic.rst` (registers and sequencer) | the blocks, their ports and their bench figures |
| `doc/swaps.rst` | the loop closed on behavioural blocks and moved to transistors block by block |
| `doc/design_review.rst` | the review findings and the test that covers each |
| `doc/cpu_time.rst` | measured device evaluation time and bench times |
| `doc/failures/` | one note for each design failure met, with its cause and fix |

## Set-up

The project needs ngspice with OSDI, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3 with NumPy, Matplotlib, pytest and cocotb 2.1 (installed from the package registry by `.ci/run`), and `signoff`, the sign-off command of this workplace.

After a fresh clone:

```
make lock          # the whole DLL on transistors at the typical corner (CORNER=ss or ff for the others)
make lock47        # the same at 47% input duty, outside CI
make model         # the phase-domain model fitted at CORNER, with 64 cold starts of the RTL
make logic         # the logic bench alone
make test          # unit tests, then signoff run signoff/lulvane.toml
```

`make test` is the project's test command and the one that CI runs (`.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and the ASAP7 device symbols |
| `circuits/` | hand-written SPICE above the leaves: `dline`, `detect`, `dll_core`, `lulvane` |
| `rtl/` | control logic in SystemVerilog |
| `benches/` | ngspice decks and the scripts that measure them |
| `scripts/` | netlisting and plots |
| `tests/` | unit tests, RTL testbenches, test cases |
| `doc/` | block notes, design review, failure notes, plots |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
