Search started before the configuration arrived
===============================================

With clk625 stopped, the testbench wrote TIMING, BAND and CTRL (auto_band
low) and then started the clock. The sequencer went to SEARCH instead of
START. The first write had been sent alone, because a transfer is latched as
soon as the set is dirty, and the other two followed only after its
acknowledge had returned to pclk. RESET was left in the gap with the reset
value of CTRL. The pclk side's busy flag (set dirty or transfer outstanding)
now crosses to clk625 as well, and RESET waits three cycles after the reset
release and then until that flag is clear and no transfer is pending.
