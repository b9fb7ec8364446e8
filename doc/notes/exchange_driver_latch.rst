Exchange driver stopped the operating point
===========================================

The first exchange driver in ``cells/level_shifter.sch`` was a cross-coupled NOR pair, which
gives both PMOS gate lines low between states. With it, the operating point of shifter_dc (schematic) failed
(dynamic gmin, true gmin and source stepping) on every run, and the transient operating point
that ngspice falls back to failed on 10 of 30 mismatch seeds at typical.

The pair was replaced by a driver without a loop: each state's gate line is the AND of the
other select line and its copy delayed by two long-gate inverters. The operating point then
converges with dynamic gmin stepping on every seed.
