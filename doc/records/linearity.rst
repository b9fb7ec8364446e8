Linearity over 40 amplitudes
============================

Written by `make records-linearity` (scripts/records.tcl) on 2026-12-23. Every figure is from the Verilog-A model (model/channel.va) with the parameters that the model_fit bench fitted at each corner from the blocks: schematics, with the level shifter's extracted layout.

The linearity is the largest distance of the mean output from its best-fit line over the 40 amplitudes, in % of the full-scale mean (1.273 V), against the specification's 0.5 %. Each error below is the mean output's error in % against four times the mean sensed magnitude, with the body at 820 ohm and 1 nF.

=======  ==========  ==========  ===========
Corner   20 kHz (%)  50 kHz (%)  100 kHz (%)
=======  ==========  ==========  ===========
typical  0.0007      0.0008      0.0007
slow     0.0004      0.0006      0.0008
fast     0.0046      0.0046      0.0046
=======  ==========  ==========  ===========

Mean-output error (%) at each amplitude:

================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
Amplitude (% FS)  typical 20 kHz  typical 50 kHz  typical 100 kHz  slow 20 kHz  slow 50 kHz  slow 100 kHz  fast 20 kHz  fast 50 kHz  fast 100 kHz
================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
5.0               0.2645          0.2592          0.2344           0.2158       0.2097       0.1808        0.6299       0.6259       0.6068
7.4               0.1726          0.1663          0.1400           0.1532       0.1451       0.1142        0.3812       0.3765       0.3554
9.9               0.1274          0.1209          0.0928           0.1224       0.1152       0.0820        0.2689       0.2629       0.2405
12.3              0.1016          0.0952          0.0660           0.1043       0.0966       0.0631        0.2045       0.1991       0.1754
14.7              0.0841          0.0776          0.0482           0.0924       0.0836       0.0506        0.1632       0.1575       0.1336
17.2              0.0720          0.0644          0.0357           0.0835       0.0751       0.0425        0.1348       0.1288       0.1042
19.6              0.0628          0.0558          0.0265           0.0778       0.0694       0.0357        0.1135       0.1075       0.0825
22.1              0.0558          0.0480          0.0182           0.0727       0.0640       0.0306        0.0977       0.0913       0.0663
24.5              0.0502          0.0423          0.0130           0.0691       0.0604       0.0266        0.0849       0.0783       0.0529
26.9              0.0455          0.0375          0.0079           0.0651       0.0566       0.0220        0.0744       0.0684       0.0426
29.4              0.0416          0.0337          0.0044           0.0627       0.0537       0.0195        0.0658       0.0596       0.0333
31.8              0.0385          0.0306          0.0002           0.0603       0.0509       0.0175        0.0583       0.0524       0.0259
34.2              0.0351          0.0275          -0.0030          0.0590       0.0489       0.0158        0.0523       0.0464       0.0197
36.7              0.0338          0.0251          -0.0041          0.0574       0.0482       0.0129        0.0478       0.0413       0.0146
39.1              0.0313          0.0233          -0.0070          0.0552       0.0458       0.0127        0.0426       0.0364       0.0094
41.5              0.0291          0.0216          -0.0087          0.0541       0.0452       0.0117        0.0389       0.0323       0.0053
44.0              0.0280          0.0193          -0.0098          0.0534       0.0441       0.0104        0.0355       0.0286       0.0020
46.4              0.0259          0.0179          -0.0115          0.0521       0.0430       0.0078        0.0321       0.0254       -0.0012
48.8              0.0249          0.0174          -0.0132          0.0505       0.0423       0.0082        0.0291       0.0224       -0.0047
51.3              0.0236          0.0158          -0.0142          0.0498       0.0420       0.0072        0.0265       0.0195       -0.0075
53.7              0.0227          0.0146          -0.0156          0.0497       0.0401       0.0066        0.0244       0.0175       -0.0088
56.2              0.0220          0.0136          -0.0166          0.0488       0.0394       0.0062        0.0224       0.0152       -0.0116
58.6              0.0209          0.0129          -0.0172          0.0480       0.0398       0.0048        0.0204       0.0138       -0.0134
61.0              0.0202          0.0121          -0.0180          0.0470       0.0378       0.0042        0.0183       0.0116       -0.0148
63.5              0.0193          0.0113          -0.0188          0.0473       0.0382       0.0042        0.0168       0.0103       -0.0166
65.9              0.0184          0.0110          -0.0195          0.0465       0.0379       0.0038        0.0155       0.0082       -0.0182
68.3              0.0178          0.0100          -0.0213          0.0460       0.0372       0.0031        0.0139       0.0066       -0.0194
70.8              0.0170          0.0093          -0.0208          0.0452       0.0364       0.0032        0.0125       0.0055       -0.0212
73.2              0.0166          0.0082          -0.0220          0.0452       0.0357       0.0026        0.0117       0.0043       -0.0226
75.6              0.0162          0.0086          -0.0227          0.0450       0.0360       0.0022        0.0100       0.0030       -0.0235
78.1              0.0157          0.0075          -0.0231          0.0447       0.0360       0.0018        0.0089       0.0023       -0.0244
80.5              0.0150          0.0070          -0.0234          0.0447       0.0359       0.0012        0.0078       0.0016       -0.0261
82.9              0.0146          0.0074          -0.0244          0.0439       0.0356       0.0015        0.0068       -0.0004      -0.0269
85.4              0.0140          0.0063          -0.0248          0.0436       0.0342       0.0013        0.0063       -0.0011      -0.0274
87.8              0.0138          0.0057          -0.0249          0.0431       0.0343       0.0007        0.0050       -0.0016      -0.0290
90.3              0.0139          0.0061          -0.0252          0.0430       0.0341       0.0005        0.0047       -0.0016      -0.0289
92.7              0.0130          0.0049          -0.0253          0.0425       0.0344       0.0003        0.0039       -0.0034      -0.0305
95.1              0.0129          0.0054          -0.0264          0.0426       0.0339       -0.0013       0.0026       -0.0040      -0.0307
97.6              0.0121          0.0042          -0.0264          0.0427       0.0340       -0.0014       0.0026       -0.0045      -0.0317
100.0             0.0124          0.0044          -0.0267          0.0419       0.0331       -0.0013       0.0019       -0.0055      -0.0325
================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
