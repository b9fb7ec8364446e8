Model mean output moved with the timestep
=========================================

The first model runs at typical gave agreement_pct of 0.0185 % and then 0.0007 %, with fitted
parameters that differed in the fourth digit. Rerunning the fitted model with the comparator lag
at 14.784, 14.796 and 15.0 ns gave mean outputs of 1.27390, 1.27366 and 1.27366 V. The model's
sign turns within about 1 uV, so each zero crossing is a step that the timestep control meets at
a different point, and at the bench's reltol of 1e-4 the mean output moved by 0.02 % of full
scale from run to run.

At reltol 1e-6, or with a 2 ns maximum step, all three runs gave 1.27356 to 1.27357 V. The model
alone now runs at reltol 1e-6 (``scripts/model.tcl``, ``scripts/records_lib.tcl``), which costs
it under a second a run. The transistor run keeps the bench's own options.
