Bias reference current four times too high
==========================================

The first beta multiplier in ``cells/bias.sch`` used an rppd strip of 2 um by 34 um, sized by a
square-law hand estimate, and gave 36.5 uA at typical instead of 10 uA.

The strip was lengthened to 76 um (about 10 kohm), which gives 10.4 uA at typical after supply
ramps of 1 us and 1 ms (startup bench), and 8.6 and 13.3 uA at the slow and fast corners. The
current fell by 3.5 times for 2.2 times the resistance, less than the square law predicts,
because the reference devices run in moderate inversion at this current.
