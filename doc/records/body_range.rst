Mean error over the body range
==============================

Written by `make records-body` (scripts/records.tcl) on 2026-12-23. Every figure is from the Verilog-A model (model/channel.va) with the parameters that the model_fit bench fitted at each corner from the blocks: schematics, with the level shifter's extracted layout.

The source is held at 800 uA peak, so the sensed peak follows the body's impedance, from 40.0 mV to 655.7 mV. Each figure is the mean output's error in % against four times the mean sensed magnitude, against the specification's 2 %. A figure beyond it is marked missed.

=======  ======  ===================  ===================  ====================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
R (ohm)  C (nF)  peak at 20 kHz (mV)  peak at 50 kHz (mV)  peak at 100 kHz (mV)  typical 20 kHz  typical 50 kHz  typical 100 kHz  slow 20 kHz  slow 50 kHz  slow 100 kHz  fast 20 kHz  fast 50 kHz  fast 100 kHz
=======  ======  ===================  ===================  ====================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
50       0.10    40.0                 40.0                 40.0                  0.1924          0.1907          0.1810           0.1702       0.1673       0.1510        0.3879       0.3874       0.3819
50       0.22    40.0                 40.0                 40.0                  0.1932          0.1905          0.1808           0.1704       0.1669       0.1530        0.3892       0.3865       0.3811
50       0.47    40.0                 40.0                 40.0                  0.1936          0.1909          0.1811           0.1708       0.1671       0.1522        0.3878       0.3866       0.3819
50       1.00    40.0                 40.0                 40.0                  0.1934          0.1903          0.1803           0.1704       0.1667       0.1538        0.3887       0.3866       0.3815
100      0.10    80.0                 80.0                 80.0                  0.0885          0.0859          0.0758           0.0941       0.0902       0.0723        0.1619       0.1597       0.1541
100      0.22    80.0                 80.0                 80.0                  0.0888          0.0857          0.0761           0.0944       0.0903       0.0730        0.1619       0.1596       0.1530
100      0.47    80.0                 80.0                 80.0                  0.0886          0.0858          0.0742           0.0941       0.0898       0.0752        0.1618       0.1600       0.1533
100      1.00    80.0                 80.0                 79.8                  0.0888          0.0853          0.0755           0.0934       0.0903       0.0758        0.1616       0.1604       0.1531
200      0.10    160.0                160.0                160.0                 0.0388          0.0348          0.0231           0.0567       0.0523       0.0356        0.0596       0.0579       0.0503
200      0.22    160.0                160.0                159.9                 0.0390          0.0349          0.0241           0.0565       0.0525       0.0351        0.0599       0.0579       0.0501
200      0.47    160.0                159.9                159.7                 0.0383          0.0359          0.0253           0.0564       0.0508       0.0361        0.0601       0.0572       0.0519
200      1.00    159.9                159.7                158.7                 0.0385          0.0352          0.0235           0.0570       0.0524       0.0341        0.0599       0.0580       0.0512
400      0.10    319.9                319.9                319.8                 0.0139          0.0108          -0.0028          0.0382       0.0323       0.0158        0.0118       0.0097       0.0012
400      0.22    319.9                319.8                319.4                 0.0136          0.0093          -0.0026          0.0380       0.0334       0.0139        0.0118       0.0091       0.0031
400      0.47    319.8                319.4                317.7                 0.0135          0.0107          -0.0027          0.0379       0.0332       0.0177        0.0114       0.0091       0.0022
400      1.00    319.5                317.4                310.3                 0.0134          0.0110          -0.0005          0.0377       0.0329       0.0176        0.0114       0.0103       0.0042
820      0.10    655.7                655.5                654.9                 0.0012          -0.0019         -0.0150          0.0285       0.0236       0.0078        -0.0126      -0.0143      -0.0236
820      0.22    655.6                654.7                651.6                 0.0008          -0.0028         -0.0154          0.0286       0.0234       0.0055        -0.0126      -0.0152      -0.0229
820      0.47    655.0                651.0                637.3                 0.0014          -0.0028         -0.0123          0.0294       0.0233       0.0078        -0.0122      -0.0135      -0.0203
820      1.00    652.3                635.0                583.0                 0.0013          -0.0019         -0.0135          0.0297       0.0237       0.0067        -0.0122      -0.0131      -0.0189
=======  ======  ===================  ===================  ====================  ==============  ==============  ===============  ===========  ===========  ============  ===========  ===========  ============
