Mean error against frequency
============================

Written by `make records-frequency` (scripts/records.tcl) on 2026-12-23. Every figure is from the Verilog-A model (model/channel.va) with the parameters that the model_fit bench fitted at each corner from the blocks: schematics, with the level shifter's extracted layout.

Mean-output error in % at 0.5 V peak (full scale), with the body at 820 ohm and 1 nF, against the specification's 2 %. A figure beyond it is marked missed.

===============  ===========  ========  ========
Frequency (kHz)  typical (%)  slow (%)  fast (%)
===============  ===========  ========  ========
10.00            0.0135       0.0429    0.0027
11.62            0.0129       0.0426    0.0030
13.49            0.0127       0.0423    0.0020
15.67            0.0132       0.0427    0.0030
18.21            0.0124       0.0422    0.0016
21.15            0.0119       0.0424    0.0017
24.56            0.0115       0.0413    0.0009
28.53            0.0107       0.0399    0.0003
33.14            0.0101       0.0394    0.0002
38.50            0.0090       0.0385    -0.0008
44.72            0.0057       0.0352    -0.0031
51.95            0.0039       0.0330    -0.0055
60.34            -0.0006      0.0276    -0.0094
70.09            -0.0053      0.0225    -0.0130
81.42            -0.0124      0.0141    -0.0199
94.57            -0.0215      0.0041    -0.0281
109.86           -0.0366      -0.0104   -0.0404
127.61           -0.0523      -0.0324   -0.0548
148.23           -0.0730      -0.0537   -0.0752
172.18           -0.0994      -0.0829   -0.0986
200.00           -0.1409      -0.1285   -0.1367
===============  ===========  ========  ========
