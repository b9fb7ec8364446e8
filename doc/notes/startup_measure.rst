Start-up bench printed no figure
================================

The first startup bench averaged the reference current with ``.meas`` and scaled it to uA in a
``.control`` block. Results of ``.meas`` are not vectors in the control section, so ngspice
stopped with "no such variable" and the row had no value at any ramp.

The scaling was moved into the measure itself (``avg par('1e6*i(vsense)')``), which prints
iref_ua directly.
