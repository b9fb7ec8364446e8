Comparator threshold by DC sweep
================================

The model takes the comparator's threshold and the width of its sign from a DC sweep of
inp - inn. A sweep in 0.1 mV steps finds the threshold (-0.25 mV at typical) but not the width,
because the select pair goes from -0.86 to +0.59 of its swing within one step. A second sweep of
±0.2 mV about it in 0.1 uV steps stopped at the transition with "Transient op failed, timestep
too small" on the extracted level shifter at typical, and took 40 s where it did run. A slow
loop from the select pair back to inn (a 1 Mohm-second integrator) held the comparator at its
threshold in principle, but no operating point converged with it, and the transient start-up
that ngspice falls back to left the integrator where it began.

The fine transfer now comes from a ramp of 10 uV/us through the threshold, 40 us long, in
``benches/model_comparator.sp``. The comparator's delay (15 ns) moves the threshold by 0.15 uV at
that rate, and the width at typical comes out at 1.1 uV. The delay steps start 50 ns into their
run, since the wait of 300 ns that the comparator bench uses only cost simulation time.

With the preamplified comparator the coarse DC sweep stopped at the transition as well, so the
threshold now comes from a triangle of 20 mV each way (``comparator_dc.rst``). The width at
typical is then below 1 uV.
