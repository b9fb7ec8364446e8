Mean error against frequency
============================

Written by `make records-frequency` (scripts/records.tcl) on 2026-12-23. Every figure is from the Verilog-A model (model/channel.va) with the parameters that the model_fit bench fitted at each corner from the blocks: schematics, with the level shifter's extracted layout.

Mean-output error in % at 0.5 V peak (full scale), with the body at 820 ohm and 1 nF, against the specification's 2 %. A figure beyond it is marked missed.

===============  ===========  ========  ========
Frequency (kHz)  typical (%)  slow (%)  fast (%)
===============  ===========  ========  ========
10.00            0.0053       0.0323    -0.0044
11.62            0.0055       0.0327    -0.0050
13.49            0.0047       0.0324    -0.0050
15.67            0.0049       0.0319    -0.0055
18.21            0.0049       0.0317    -0.0049
21.15            0.0044       0.0314    -0.0053
24.56            0.0047       0.0311    -0.0055
28.53            0.0046       0.0302    -0.0058
33.14            0.0036       0.0294    -0.0057
38.50            0.0022       0.0283    -0.0068
44.72            0.0031       0.0269    -0.0074
51.95            -0.0002      0.0242    -0.0085
60.34            -0.0008      0.0242    -0.0096
70.09            -0.0039      0.0196    -0.0118
81.42            -0.0041      0.0176    -0.0124
94.57            -0.0096      0.0123    -0.0151
109.86           -0.0144      0.0020    -0.0188
127.61           -0.0206      -0.0050   -0.0221
148.23           -0.0275      -0.0151   -0.0267
172.18           -0.0374      -0.0353   -0.0349
200.00           -0.0577      -0.0551   -0.0449
===============  ===========  ========  ========
