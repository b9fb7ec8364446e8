Level-shifter DC bench hid the constant-gm law
==============================================

The first shifter_dc bench fed the level shifter from an ideal 10 uA sink. Its full-steering
figure then followed Rs alone, and at ss, 3.0 V, 70 C with low resistors it read 1.97 V, lower
than at typical, while the real channel runs its tails hotter there.

The bench now takes the bias from the bias block, as the channel does. I Rs reads 2.05 V at slow,
2.27 V at typical, 2.63 V at fast and 2.68 V at the hot, slow, low-resistance crossing, which is
the trend that the design review predicted.
