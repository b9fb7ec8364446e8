Level-shifter offset and floor in the model
===========================================

A least-squares line through the level shifter's DC transfer from 20 mV to 1.3 V gave an offset
of 0.234 mV input-referred at typical. With it, the model's error at 5 % of full scale (50 kHz,
typical) was 0.99 %, where the transistor channel's linearity bench gives 0.21 % (release run of
2026-12-23). The transfer
bows: its offset at a known gain is 0.10 mV below 0.1 V, 0.30 mV from 0.3 to 1.0 V and 0.21 mV
above 0.8 V. The offset matters against the signal only at small amplitudes, so it is now the
mean offset below 0.1 V, with the gain still the slope over the whole range. At full scale the
model then sits about 0.03 % of the full-scale mean under the transistors, against the 0.3 % of
model_agreement.

The soft floor first had a fixed width of 5 mV, read off a sweep in 10 mV steps of a - b, which
cannot resolve it. A sweep from -20 to 20 mV in 0.4 mV steps now gives the floor and the width
of the turn, fitted in the least squares: 0.9 mV at typical, 0.3 mV at slow and 3.5 mV at fast.
With both changes the model's error at 5 % of full scale is 0.32 % at typical, and at 40 mV on
a 50 ohm body 0.19 %, where the transistors' body_range row gives 0.15 % in the same run.
