Level-shifter loop bench could not find the bias block
======================================================

``scripts/shifter_loop.tcl`` runs through the cell netlist that signoff writes for its command
bench. With only the level shifter named as the bench's cell, that netlist held no bias block,
and ngspice stopped on an unknown subcircuit before any margin was measured.

The bench now names both cells (``cell = ["level_shifter", "bias"]``), so the tails get their
current from the real bias block, as in the channel.
