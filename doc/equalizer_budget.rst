Equalizer budgets from the model
================================

This page is written by ``make study`` (``python3 -m model.study``) and is not edited by hand.
Every figure comes from the adaptive equalizer model at commit a4ccadb-dirty, with each corner's tap
parameters taken from block runs on the extracted leaf cells, loaded by the equalizer's output
node (155 fF a side beside the mirror's own drains). Each run adapts from reset over
200000 bits of PRBS7 through 350 m of OM1 and judges the vertical eye at the slicers' phase
over the last 10000 bits. The aim is 110 mV at every corner, which leaves 10 mV above the
specification's 100 mV for the circuits that the model does not hold yet.

Chosen budgets
--------------

============================  ============================
Budget                        Value
============================  ============================
Weight DAC                    6 bits, codes -31 to +31
dLev DAC                      6 bits of 4 mV, start code 0
Accumulator fraction (mu)     3 bits, mu = 1/8 LSB a step
Update divider                32, one update every 25.6 ns
DAC settling to half an LSB   within 25.6 ns
Delay of each section         1 UI within +/-15%
Bandwidth after two sections  at least 1.25 GHz
============================  ============================

At the edge of these budgets the worst adapted eye over the five corners, both delay forms and
both signs of the delay error is 116.7 mV (at least the 110 mV aim).

A tolerance of 25% with 0.94 GHz after two sections gives 104.2 mV on the same grid.

The dither of the codes at convergence costs 2.2 mV of eye with a 6-bit DAC, against 7.6 mV
with 5 bits and 0.0 mV with 8. With mu = 1/8 LSB and one update in 32 bits the codes
settle within 24.0 us of reset at every corner and dither by 2 LSB peak to peak, where a whole-LSB step dithers by 14.
Over the whole grid the worst all-pass eye is 89.1 mV and the worst sampled eye 113.3 mV, so the
delay budget is set by the all-pass form, and a sampled delay would leave more margin.

Codes at the edge of the budgets
--------------------------------

Final pre, post and dLev codes (medians over the judged bits). The side taps' codes must stay inside
+/-31, so that the 1:3 output mirrors keep range to follow the fibre.

=======  =======  =====  ======  ===  ====  ====
Corner   Form     Error  Eye mV  Pre  Post  dLev
=======  =======  =====  ======  ===  ====  ====
tt       allpass  +15%   143.3   -15  -23   22
tt       allpass  -15%   145.9   -16  -22   21
tt       sampled  +15%   156.1   -18  -17   24
tt       sampled  -15%   159.8   -14  -19   23
ss_hot   allpass  +15%   116.7   -15  -27   19
ss_hot   allpass  -15%   121.4   -18  -23   18
ss_hot   sampled  +15%   131.8   -19  -19   20
ss_hot   sampled  -15%   138.7   -13  -20   19
ss_cold  allpass  +15%   120.9   -15  -26   19
ss_cold  allpass  -15%   127.0   -15  -23   18
ss_cold  sampled  +15%   133.9   -18  -18   21
ss_cold  sampled  -15%   140.8   -14  -19   20
ff_cold  allpass  +15%   167.1   -15  -23   26
ff_cold  allpass  -15%   173.2   -15  -21   24
ff_cold  sampled  +15%   185.4   -16  -16   27
ff_cold  sampled  -15%   187.3   -13  -18   26
ff_hot   allpass  +15%   130.0   -15  -24   21
ff_hot   allpass  -15%   134.6   -16  -22   19
ff_hot   sampled  +15%   140.2   -18  -18   22
ff_hot   sampled  -15%   148.4   -14  -18   21
=======  =======  =====  ======  ===  ====  ====

Delay tolerance against bandwidth
---------------------------------

Worst adapted eye in mV over the five corners, both forms and both signs of the error.

=========  ========  ========  ========  =======  =====
Tolerance  0.75 GHz  0.94 GHz  1.25 GHz  1.5 GHz  2 GHz
=========  ========  ========  ========  =======  =====
10%        107.8     115.1     119.1     122.1    124.2
15%        104.5     111.6     116.7     117.3    122.6
20%        101.1     108.4     110.5     111.9    114.6
25%        96.1      104.2     104.8     109.3    115.9
30%        89.1      99.5      107.8     106.4    110.4
=========  ========  ========  ========  =======  =====

Delay error, allpass sections at 2 GHz
--------------------------------------

Adapted eye in mV.

=====  =====  ======  =======  =======  ======
Error  tt     ss_hot  ss_cold  ff_cold  ff_hot
=====  =====  ======  =======  =======  ======
-30%   141.9  117.0   120.6    167.0    130.8
-20%   147.4  122.6   125.8    173.7    135.1
-10%   150.7  125.8   130.0    174.8    137.5
+0%    151.3  125.7   128.9    178.2    138.9
+10%   151.2  124.2   129.4    175.2    136.6
+20%   145.4  114.6   125.7    167.8    133.5
+30%   139.2  110.4   117.0    157.9    125.7
=====  =====  ======  =======  =======  ======

Delay error, sampled sections at 2 GHz
--------------------------------------

Adapted eye in mV.

=====  =====  ======  =======  =======  ======
Error  tt     ss_hot  ss_cold  ff_cold  ff_hot
=====  =====  ======  =======  =======  ======
-30%   141.2  125.5   126.4    157.0    130.4
-20%   162.4  139.9   140.0    182.8    147.1
-10%   168.4  144.2   145.3    189.2    153.2
+0%    164.4  142.6   143.1    190.1    150.0
+10%   157.3  139.2   136.6    187.0    143.1
+20%   161.8  132.5   133.9    183.4    143.7
+30%   152.6  129.3   132.3    172.4    139.6
=====  =====  ======  =======  =======  ======

Bandwidth after two allpass sections, no delay error
----------------------------------------------------

Adapted eye in mV.

=========  =====  ======  =======  =======  ======
Bandwidth  tt     ss_hot  ss_cold  ff_cold  ff_hot
=========  =====  ======  =======  =======  ======
0.5 GHz    120.1  98.6    103.0    137.2    109.1
0.75 GHz   133.9  112.2   118.8    160.8    124.9
0.94 GHz   143.7  118.9   121.7    166.1    131.8
1.25 GHz   148.9  121.7   125.3    173.1    133.7
1.5 GHz    149.1  125.2   127.8    176.0    136.6
2 GHz      151.3  125.7   128.9    178.2    138.9
=========  =====  ======  =======  =======  ======

Bandwidth after two sampled sections, no delay error
----------------------------------------------------

Adapted eye in mV.

=========  =====  ======  =======  =======  ======
Bandwidth  tt     ss_hot  ss_cold  ff_cold  ff_hot
=========  =====  ======  =======  =======  ======
0.5 GHz    144.1  117.6   124.5    167.4    131.1
0.75 GHz   157.8  132.1   135.6    181.5    145.0
0.94 GHz   164.1  136.1   140.8    186.2    147.4
1.25 GHz   164.2  140.4   143.4    188.8    148.8
1.5 GHz    164.5  141.4   144.2    189.8    150.0
2 GHz      164.4  142.6   143.1    190.1    150.0
=========  =====  ======  =======  =======  ======

DAC bits, all-pass sections at the edge of their budget
-------------------------------------------------------

Adapted eye in mV, then the peak-to-peak dither of the pre and post codes over the judged bits in LSB,
and the eye lost to it against the codes held at their medians.

====  ======  ==========  ===========  ===========  ==========  ======  =======
Bits  tt eye  ss_hot eye  ss_cold eye  ff_cold eye  ff_hot eye  dither  loss mV
====  ======  ==========  ===========  ===========  ==========  ======  =======
5     140.8   113.7       116.5        162.7        129.2       3       7.6
6     143.3   116.7       120.9        167.1        130.0       2       2.2
7     143.5   116.7       122.1        168.5        131.8       3       1.1
8     144.1   118.6       124.1        168.8        131.8       3       0.0
====  ======  ==========  ===========  ===========  ==========  ======  =======

mu and the update divider, all-pass sections at the edge of their budget
------------------------------------------------------------------------

Worst adapted eye over the corners in mV, the longest convergence from reset in us (until every code
first comes within two codes of its median over the judged bits), and the largest dither in LSB.

========  =======  ======  ============  ======
mu (LSB)  Divider  Eye mV  Converged us  Dither
========  =======  ======  ============  ======
1/1       8        103.8   1.8           14
1/1       16       106.8   3.2           13
1/1       32       107.6   6.6           14
1/1       64       108.8   12.3          13
1/2       8        109.5   2.0           8
1/2       16       109.6   3.8           7
1/2       32       109.3   7.7           8
1/2       64       111.2   18.6          6
1/4       8        115.3   3.3           4
1/4       16       112.6   8.2           4
1/4       32       114.5   11.0          4
1/4       64       112.8   27.8          3
1/8       8        115.3   5.8           2
1/8       16       112.6   14.7          2
1/8       32       116.7   24.0          2
1/8       64       116.7   54.9          2
1/16      8        115.6   11.5          2
1/16      16       113.9   29.3          1
1/16      32       116.7   43.5          1
1/16      64       119.1   83.6          1
========  =======  ======  ============  ======
