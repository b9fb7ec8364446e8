Mean error over the body range
==============================

Written by `make records-body` (scripts/records.tcl) on 2026-12-23. Every figure is from the Verilog-A model (model/channel.va) with the parameters that the model_fit bench fitted at each corner from the blocks: schematics, with the level shifter's extracted layout.

The source is held at 800 uA peak, so the sensed peak follows the body's impedance, from 40.0 mV to 655.7 mV. Each figure is the mean output's error in % against four times the mean sensed magnitude, against the specification's 2 %. A figure beyond it is marked missed.

=======  ======  ===================  ===================  ====================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
R (ohm)  C (nF)  peak at 20 kHz (mV)  peak at 50 kHz (mV)  peak at 100 kHz (mV)  typical 20 kHz  typical 50 kHz  typical 100 kHz  slow 20 kHz  slow 50 kHz  slow 100 kHz  fast 20 kHz  fast 50 kHz  fast 100 kHz
=======  ======  ===================  ===================  ====================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
50       0.10    40.0                 40.0                 40.0                  0.1588          0.1536          0.1255           0.1445       0.1367       0.1037        0.3485       0.3431       0.3206
50       0.22    40.0                 40.0                 40.0                  0.1594          0.1526          0.1245           0.1441       0.1365       0.1052        0.3481       0.3439       0.3216
50       0.47    40.0                 40.0                 40.0                  0.1596          0.1540          0.1251           0.1437       0.1365       0.1056        0.3477       0.3439       0.3217
50       1.00    40.0                 40.0                 40.0                  0.1592          0.1526          0.1259           0.1435       0.1365       0.1071        0.3489       0.3429       0.3216
100      0.10    80.0                 80.0                 80.0                  0.0775          0.0698          0.0397           0.0878       0.0791       0.0444        0.1470       0.1415       0.1174
100      0.22    80.0                 80.0                 80.0                  0.0772          0.0704          0.0400           0.0876       0.0793       0.0463        0.1473       0.1414       0.1163
100      0.47    80.0                 80.0                 80.0                  0.0772          0.0702          0.0403           0.0877       0.0795       0.0462        0.1474       0.1413       0.1166
100      1.00    80.0                 80.0                 79.8                  0.0772          0.0701          0.0404           0.0879       0.0791       0.0454        0.1476       0.1418       0.1172
200      0.10    160.0                160.0                160.0                 0.0383          0.0307          -0.0007          0.0599       0.0516       0.0182        0.0582       0.0518       0.0250
200      0.22    160.0                160.0                159.9                 0.0383          0.0302          -0.0012          0.0609       0.0508       0.0165        0.0587       0.0521       0.0260
200      0.47    160.0                159.9                159.7                 0.0378          0.0305          -0.0010          0.0606       0.0518       0.0152        0.0587       0.0516       0.0258
200      1.00    159.9                159.7                158.7                 0.0388          0.0305          -0.0005          0.0611       0.0524       0.0158        0.0587       0.0519       0.0265
400      0.10    319.9                319.9                319.8                 0.0189          0.0109          -0.0198          0.0462       0.0374       0.0031        0.0166       0.0093       -0.0184
400      0.22    319.9                319.8                319.4                 0.0190          0.0109          -0.0195          0.0469       0.0381       0.0037        0.0164       0.0097       -0.0178
400      0.47    319.8                319.4                317.7                 0.0193          0.0116          -0.0193          0.0473       0.0381       0.0036        0.0166       0.0096       -0.0172
400      1.00    319.5                317.4                310.3                 0.0192          0.0108          -0.0192          0.0466       0.0384       0.0037        0.0165       0.0098       -0.0154
820      0.10    655.7                655.5                654.9                 0.0096          0.0013          -0.0308          0.0396       0.0309       -0.0040       -0.0042      -0.0116      -0.0396
820      0.22    655.6                654.7                651.6                 0.0096          0.0016          -0.0303          0.0399       0.0312       -0.0024       -0.0046      -0.0113      -0.0389
820      0.47    655.0                651.0                637.3                 0.0095          0.0011          -0.0291          0.0396       0.0310       -0.0027       -0.0038      -0.0111      -0.0386
820      1.00    652.3                635.0                583.0                 0.0093          0.0020          -0.0279          0.0400       0.0312       -0.0016       -0.0041      -0.0103      -0.0367
=======  ======  ===================  ===================  ====================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
