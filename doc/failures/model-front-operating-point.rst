No operating point of front with its receiver
=============================================

The model bench's force and operating-point decks were moved from their own copy of the bias wiring onto the product's ``front``. With a static forwarded clock none of them found an operating point at tt: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, reporting trouble at the receiver's node ``xa``. The receiver's inputs are coupled through capacitors and its first stage is biased at its own trip point, so without a clock it sits in its high-gain region, and the keepers behind it must decide. ``clkin`` alone found a point only with trim driven to the supply, and ``front`` not even then. The transient decks avoid this by holding ck and ckb with ``.ic``, which an operating point ignores.

The force and operating-point decks now take every element line of ``front`` and of ``clkin`` from the circuit files, leave out the receiver alone, and hold ck high and ckb low. Both found their operating point at tt in one pass (force levels 0.4996 and 0.3548 V, as in the decks they replace). The capacitance on trim is measured on the dcc, the receiver and trim's route, which is all that ``front`` hangs on that node, because the receiver at its centre trim again leaves no operating point.
