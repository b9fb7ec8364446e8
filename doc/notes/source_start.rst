Rectify runs stopped where the source began
===========================================

With the preamplified comparator, every rectify run at 20 kHz at typical (schematic) stopped
with "timestep too small; trouble with node ce_p" between 3.96 and 3.99 us, just before the
source current started at 4 us. At 50 kHz, one of the four body_range runs stopped the same way.
Until then the channel sat at exactly zero input, and the comparator, whose offset at nominal
is 0.05 mV, rested in its linear region with the second stage's output near 1.07 V. The step
into the source's breakpoint then failed to converge. A maximum step of 20 ns in place of
50 ns cured the 20 kHz runs but not the 50 kHz one.

The source now runs from the start of the run (``benches/channel_tb.spice``), so the comparator
decides as soon as it is biased, and the benches keep their window (``tready`` = 4 us, one
period to settle, whole periods measured). Every rectify, linearity and model run since has
completed. zero_input keeps its zero input, where each seed's own offset decides the comparator.
