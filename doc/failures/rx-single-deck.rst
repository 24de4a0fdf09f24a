rx bench as a single deck
=========================

The rx bench was to become one plain deck, with the receivers and the dcc in one circuit and the dcc's settled point solved in the post script from currents at two held trims on either side of the receivers' balance. Two forms were run, and neither was cheaper than the bench's two decks.

The first ran everything in one transient of 20 cycles (4 ns) and averaged the dcc's currents over cycles 5 to 19. The held currents were still moving at the end (from -206 to -238 nA and back to -235 nA for a long ph4), because the averaging filters settle with about 7 ns from initial conditions that are only close to their settled levels (failure note "Averaging filters had not settled in the dcc cases"). The current at zero high-time difference read -17 nA, so ``dcc_residual_ps`` came out -0.30 ps against +0.11 ps from the bench, and ``dcc_stopped_rate_pct`` 4.7% against 1.6% (tt, run build/rx1_tt, transistors). The run took 2.2 CPU minutes.

The second ran the receivers for 8 cycles and then the dcc for 80 cycles in a second transient with the receivers' inputs at rest. The receivers, pre stages and dividers stay in the circuit, so the first transient alone took 1.4 CPU minutes, and the second aborted with a time step too small at vbp about 20 ps after its start with step ceilings of 20, 10 and 50 ps, with trap and with gear (runs build/rx3_tt and build/rx4_tt, and a copy of the deck with the first transient left out). With a 5 ps ceiling 3 ns of the second transient took 64 s, so its 16 ns would take about 5.7 minutes.

A third form was run after the receivers were moved onto the product's clock input cell. One deck held seven ``clkin`` cells with their dividers and the seven dcc cases (1239 transistors), ran the receivers for 8 cycles, read ref's balance and duty slope with ``meas`` in its control block, and then set the loop cases and the filters' starting levels with ``alterparam`` and ran the dcc for 10 ns with the receivers' inputs at rest. The receiver run took 58 CPU seconds with a 2 ps ceiling and KLU, and the operating point 4.3 s (15.6 s with the default solver). The dcc run still evaluates every receiver device at every step, so 400 ps of it took 12 s with a 3 ps ceiling, and ceilings of 4 and 5 ps aborted with a time step too small at 52 to 54 ps (tt, transistors, runs build/h_rxpf/new1_tt and the decks in build/h_rxpf/dev). At that rate the dcc run alone would take about 5 CPU minutes.

The dcc needs several nanoseconds of settling and a longer run for its release case, and in one circuit every device of the receivers' part is evaluated at every step of that run, whether its inputs move or not. The bench stayed a script with four decks until the deck could hold four circuits.

The bench is now one deck whose netlist is split into four parts by ``.if`` blocks on a parameter: the receivers and buffers, the filter probes, the dcc cases and the release case. The control block runs the receivers, finds ref's balance and duty gain with ``meas``, then sets the parameter and the dcc placement with ``alterparam`` and rebuilds the circuit with ``reset`` before each later part, so that a dcc run holds only the dcc cases. ngspice applies ``.options`` whatever the part, so the control block sets ``rshunt`` to 1e30 ohm after each ``reset`` to lift the receivers' 1 Gohm shunts from the dcc parts.
