Cold starts could not import the model
=======================================

The first cocotb run of the cold starts stopped before any test with "No module named 'model'", although the bench had put the project's root on PYTHONPATH for the simulator. The cocotb 2.1 runner sets PYTHONPATH for Icarus from the calling process's own module search path and drops the one passed in its environment. ``model/cosim.py`` now puts the project's root on the search path before it calls the runner, and the start ran at tt with the synthetic tables of the tests.
