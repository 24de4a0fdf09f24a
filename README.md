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

RESULTS_TABLE

## Set-up

The project needs ngspice with OSDI, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3 with NumPy and Matplotlib, and `signoff`, the sign-off command of this workplace. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` with its reason.

After a fresh clone:

```
make lock          # the whole DLL on transistors at the typical corner (CORNER=ss or ff for the others)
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
