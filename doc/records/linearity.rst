Linearity over 40 amplitudes
============================

Written by `make records-linearity` (scripts/records.tcl) on 2026-12-23. Every figure is from the Verilog-A model (model/channel.va) with the parameters that the model_fit bench fitted at each corner from the blocks: schematics, with the level shifter's extracted layout.

The linearity is the largest distance of the mean output from its best-fit line over the 40 amplitudes, in % of the full-scale mean (1.273 V), against the specification's 0.5 %. Each error below is the mean output's error in % against four times the mean sensed magnitude, with the body at 820 ohm and 1 nF.

=======  ==========  ==========  ===========
Corner   20 kHz (%)  50 kHz (%)  100 kHz (%)
=======  ==========  ==========  ===========
typical  0.0008      0.0008      0.0015
slow     0.0004      0.0007      0.0018
fast     0.0049      0.0047      0.0048
=======  ==========  ==========  ===========

Mean-output error (%) at each amplitude:

================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
Amplitude (% FS)  typical 20 kHz  typical 50 kHz  typical 100 kHz  slow 20 kHz  slow 50 kHz  slow 100 kHz  fast 20 kHz  fast 50 kHz  fast 100 kHz
================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
5.0               0.3252          0.3231          0.3126           0.2664       0.2623       0.2472        0.7031       0.7007       0.6941
7.4               0.2087          0.2054          0.1977           0.1822       0.1778       0.1625        0.4265       0.4248       0.4177
9.9               0.1523          0.1486          0.1397           0.1416       0.1365       0.1220        0.2992       0.2965       0.2902
12.3              0.1193          0.1164          0.1059           0.1169       0.1117       0.0958        0.2262       0.2251       0.2169
14.7              0.0968          0.0944          0.0831           0.1000       0.0967       0.0793        0.1792       0.1779       0.1711
17.2              0.0813          0.0790          0.0684           0.0884       0.0851       0.0688        0.1468       0.1446       0.1388
19.6              0.0695          0.0670          0.0544           0.0801       0.0757       0.0588        0.1231       0.1206       0.1136
22.1              0.0608          0.0575          0.0481           0.0731       0.0678       0.0521        0.1047       0.1031       0.0951
24.5              0.0536          0.0511          0.0385           0.0683       0.0632       0.0469        0.0900       0.0887       0.0803
26.9              0.0473          0.0447          0.0331           0.0635       0.0583       0.0420        0.0785       0.0759       0.0684
29.4              0.0422          0.0389          0.0270           0.0602       0.0560       0.0374        0.0688       0.0658       0.0591
31.8              0.0380          0.0348          0.0242           0.0576       0.0509       0.0346        0.0603       0.0573       0.0509
34.2              0.0351          0.0307          0.0204           0.0544       0.0486       0.0335        0.0532       0.0509       0.0431
36.7              0.0313          0.0281          0.0184           0.0516       0.0475       0.0289        0.0469       0.0450       0.0388
39.1              0.0289          0.0257          0.0143           0.0494       0.0442       0.0271        0.0416       0.0396       0.0337
41.5              0.0266          0.0227          0.0117           0.0476       0.0444       0.0268        0.0369       0.0359       0.0268
44.0              0.0246          0.0209          0.0109           0.0462       0.0409       0.0236        0.0338       0.0318       0.0239
46.4              0.0230          0.0200          0.0090           0.0457       0.0392       0.0228        0.0296       0.0272       0.0195
48.8              0.0214          0.0178          0.0056           0.0439       0.0391       0.0228        0.0259       0.0243       0.0166
51.3              0.0194          0.0159          0.0054           0.0429       0.0381       0.0190        0.0231       0.0214       0.0136
53.7              0.0183          0.0152          0.0037           0.0420       0.0379       0.0186        0.0205       0.0187       0.0107
56.2              0.0172          0.0138          0.0015           0.0410       0.0365       0.0175        0.0182       0.0164       0.0091
58.6              0.0160          0.0131          0.0000           0.0401       0.0355       0.0193        0.0158       0.0142       0.0056
61.0              0.0152          0.0115          -0.0006          0.0394       0.0347       0.0190        0.0136       0.0118       0.0048
63.5              0.0137          0.0103          -0.0021          0.0390       0.0337       0.0148        0.0120       0.0105       0.0032
65.9              0.0130          0.0099          -0.0019          0.0373       0.0319       0.0173        0.0100       0.0081       0.0008
68.3              0.0122          0.0091          -0.0037          0.0372       0.0328       0.0132        0.0090       0.0067       -0.0017
70.8              0.0111          0.0085          -0.0051          0.0371       0.0323       0.0162        0.0074       0.0051       -0.0027
73.2              0.0104          0.0074          -0.0038          0.0362       0.0311       0.0158        0.0055       0.0036       -0.0029
75.6              0.0097          0.0066          -0.0059          0.0350       0.0311       0.0152        0.0045       0.0025       -0.0060
78.1              0.0096          0.0065          -0.0065          0.0349       0.0302       0.0124        0.0034       0.0012       -0.0068
80.5              0.0082          0.0045          -0.0053          0.0347       0.0302       0.0115        0.0020       0.0002       -0.0066
82.9              0.0076          0.0055          -0.0076          0.0337       0.0282       0.0134        0.0015       -0.0023      -0.0095
85.4              0.0072          0.0037          -0.0086          0.0337       0.0292       0.0123        -0.0007      -0.0017      -0.0096
87.8              0.0064          0.0036          -0.0070          0.0329       0.0283       0.0131        -0.0011      -0.0045      -0.0109
90.3              0.0061          0.0023          -0.0097          0.0329       0.0277       0.0115        -0.0021      -0.0045      -0.0111
92.7              0.0059          0.0022          -0.0100          0.0329       0.0269       0.0119        -0.0024      -0.0047      -0.0132
95.1              0.0059          0.0025          -0.0083          0.0324       0.0279       0.0114        -0.0036      -0.0068      -0.0134
97.6              0.0048          0.0011          -0.0095          0.0314       0.0264       0.0116        -0.0045      -0.0066      -0.0135
100.0             0.0049          0.0013          -0.0116          0.0316       0.0262       0.0115        -0.0052      -0.0077      -0.0143
================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
