Equalizer budgets from the model
================================

This page is written by ``make study`` (``python3 -m model.study``) and is not edited by hand.
Every figure comes from the adaptive equalizer model at commit bce804e, with each corner's tap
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

Every run
---------

Each run of the study with its settings, its adapted eye, its convergence time from reset and the
peak-to-peak dither of the pre and post codes over the judged bits.

=========  =======  =======  =====  ====  ====  ====  =======  ======  ========  ======  ===========
Sweep      Corner   Form     Error  GHz   Bits  mu    Divider  Eye mV  Conv. us  Dither  Codes
=========  =======  =======  =====  ====  ====  ====  =======  ======  ========  ======  ===========
error      tt       allpass  -30%   2     6     1/8   32       141.9   16.9      2       -17 -22 19
error      tt       allpass  -20%   2     6     1/8   32       147.4   16.8      2       -15 -22 21
error      tt       allpass  -10%   2     6     1/8   32       150.7   16.9      2       -15 -22 21
error      tt       allpass  +0%    2     6     1/8   32       151.3   16.9      2       -15 -22 22
error      tt       allpass  +10%   2     6     1/8   32       151.2   16.9      2       -14 -22 22
error      tt       allpass  +20%   2     6     1/8   32       145.4   20.1      2       -14 -24 23
error      tt       allpass  +30%   2     6     1/8   32       139.2   26.5      1       -12 -28 22
error      tt       sampled  -30%   2     6     1/8   32       141.2   19.7      2       -11 -28 19
error      tt       sampled  -20%   2     6     1/8   32       162.4   16.3      2       -13 -20 22
error      tt       sampled  -10%   2     6     1/8   32       168.4   13.8      2       -14 -17 23
error      tt       sampled  +0%    2     6     1/8   32       164.4   17.3      1       -16 -16 24
error      tt       sampled  +10%   2     6     1/8   32       157.3   19.4      1       -17 -17 24
error      tt       sampled  +20%   2     6     1/8   32       161.8   17.1      1       -17 -16 24
error      tt       sampled  +30%   2     6     1/8   32       152.6   18.4      1       -17 -16 24
error      ss_hot   allpass  -30%   2     6     1/8   32       117.0   17.9      2       -19 -24 16
error      ss_hot   allpass  -20%   2     6     1/8   32       122.6   17.5      2       -17 -23 17
error      ss_hot   allpass  -10%   2     6     1/8   32       125.8   16.9      2       -17 -22 18
error      ss_hot   allpass  +0%    2     6     1/8   32       125.7   16.9      2       -16 -22 18
error      ss_hot   allpass  +10%   2     6     1/8   32       124.2   20.8      3       -14 -26 19
error      ss_hot   allpass  +20%   2     6     1/8   32       114.6   27.4      2       -15 -29 19
error      ss_hot   allpass  +30%   2     6     1/8   32       110.4   30.6      2       -15 -30 20
error      ss_hot   sampled  -30%   2     6     1/8   32       125.5   17.3      2       -12 -27 17
error      ss_hot   sampled  -20%   2     6     1/8   32       139.9   14.0      2       -13 -20 19
error      ss_hot   sampled  -10%   2     6     1/8   32       144.2   13.8      1       -13 -18 20
error      ss_hot   sampled  +0%    2     6     1/8   32       142.6   16.7      1       -15 -18 20
error      ss_hot   sampled  +10%   2     6     1/8   32       139.2   16.0      2       -16 -18 20
error      ss_hot   sampled  +20%   2     6     1/8   32       132.5   23.3      1       -18 -19 21
error      ss_hot   sampled  +30%   2     6     1/8   32       129.3   24.0      2       -19 -20 21
error      ss_cold  allpass  -30%   2     6     1/8   32       120.6   17.1      3       -18 -22 17
error      ss_cold  allpass  -20%   2     6     1/8   32       125.8   17.5      2       -17 -22 18
error      ss_cold  allpass  -10%   2     6     1/8   32       130.0   16.7      2       -16 -21 18
error      ss_cold  allpass  +0%    2     6     1/8   32       128.9   16.9      3       -15 -21 19
error      ss_cold  allpass  +10%   2     6     1/8   32       129.4   17.6      2       -13 -24 19
error      ss_cold  allpass  +20%   2     6     1/8   32       125.7   20.1      2       -13 -25 20
error      ss_cold  allpass  +30%   2     6     1/8   32       117.0   26.8      2       -15 -28 20
error      ss_cold  sampled  -30%   2     6     1/8   32       126.4   17.1      2       -11 -27 17
error      ss_cold  sampled  -20%   2     6     1/8   32       140.0   14.3      1       -12 -20 19
error      ss_cold  sampled  -10%   2     6     1/8   32       145.3   13.8      1       -13 -17 20
error      ss_cold  sampled  +0%    2     6     1/8   32       143.1   14.8      1       -15 -16 21
error      ss_cold  sampled  +10%   2     6     1/8   32       136.6   19.4      1       -17 -17 21
error      ss_cold  sampled  +20%   2     6     1/8   32       133.9   23.3      2       -18 -18 21
error      ss_cold  sampled  +30%   2     6     1/8   32       132.3   16.7      1       -17 -16 21
error      ff_cold  allpass  -30%   2     6     1/8   32       167.0   17.0      2       -18 -20 23
error      ff_cold  allpass  -20%   2     6     1/8   32       173.7   16.7      2       -17 -19 24
error      ff_cold  allpass  -10%   2     6     1/8   32       174.8   16.9      2       -14 -21 25
error      ff_cold  allpass  +0%    2     6     1/8   32       178.2   16.9      2       -13 -21 26
error      ff_cold  allpass  +10%   2     6     1/8   32       175.2   17.5      2       -13 -22 26
error      ff_cold  allpass  +20%   2     6     1/8   32       167.8   23.2      2       -14 -24 26
error      ff_cold  allpass  +30%   2     6     1/8   32       157.9   26.6      2       -14 -26 26
error      ff_cold  sampled  -30%   2     6     1/8   32       157.0   21.2      2       -11 -30 22
error      ff_cold  sampled  -20%   2     6     1/8   32       182.8   16.9      2       -13 -20 25
error      ff_cold  sampled  -10%   2     6     1/8   32       189.2   14.1      1       -14 -16 27
error      ff_cold  sampled  +0%    2     6     1/8   32       190.1   17.1      1       -16 -15 28
error      ff_cold  sampled  +10%   2     6     1/8   32       187.0   16.4      1       -16 -15 28
error      ff_cold  sampled  +20%   2     6     1/8   32       183.4   14.3      1       -15 -14 28
error      ff_cold  sampled  +30%   2     6     1/8   32       172.4   14.3      1       -16 -14 28
error      ff_hot   allpass  -30%   2     6     1/8   32       130.8   16.9      2       -17 -22 18
error      ff_hot   allpass  -20%   2     6     1/8   32       135.1   16.9      2       -15 -22 19
error      ff_hot   allpass  -10%   2     6     1/8   32       137.5   16.8      2       -14 -22 20
error      ff_hot   allpass  +0%    2     6     1/8   32       138.9   16.9      2       -14 -22 20
error      ff_hot   allpass  +10%   2     6     1/8   32       136.6   17.6      2       -14 -23 21
error      ff_hot   allpass  +20%   2     6     1/8   32       133.5   20.7      2       -14 -24 21
error      ff_hot   allpass  +30%   2     6     1/8   32       125.7   26.8      1       -13 -28 21
error      ff_hot   sampled  -30%   2     6     1/8   32       130.4   20.0      2       -11 -28 18
error      ff_hot   sampled  -20%   2     6     1/8   32       147.1   14.7      1       -12 -20 20
error      ff_hot   sampled  -10%   2     6     1/8   32       153.2   14.2      2       -13 -17 22
error      ff_hot   sampled  +0%    2     6     1/8   32       150.0   16.0      1       -15 -17 22
error      ff_hot   sampled  +10%   2     6     1/8   32       143.1   20.0      1       -17 -17 22
error      ff_hot   sampled  +20%   2     6     1/8   32       143.7   20.0      1       -17 -17 22
error      ff_hot   sampled  +30%   2     6     1/8   32       139.6   20.0      1       -18 -16 22
bandwidth  tt       allpass  +0%    0.5   6     1/8   32       120.1   27.3      1       -16 -31 20
bandwidth  tt       allpass  +0%    0.75  6     1/8   32       133.9   24.1      2       -16 -27 21
bandwidth  tt       allpass  +0%    0.94  6     1/8   32       143.7   20.0      2       -15 -24 22
bandwidth  tt       allpass  +0%    1.25  6     1/8   32       148.9   17.1      2       -14 -23 22
bandwidth  tt       allpass  +0%    1.5   6     1/8   32       149.1   17.1      2       -15 -22 22
bandwidth  tt       allpass  +0%    2     6     1/8   32       151.3   16.9      2       -15 -22 22
bandwidth  tt       sampled  +0%    0.5   6     1/8   32       144.1   19.5      2       -15 -24 22
bandwidth  tt       sampled  +0%    0.75  6     1/8   32       157.8   19.4      2       -16 -19 23
bandwidth  tt       sampled  +0%    0.94  6     1/8   32       164.1   14.3      1       -14 -18 23
bandwidth  tt       sampled  +0%    1.25  6     1/8   32       164.2   16.0      2       -15 -16 24
bandwidth  tt       sampled  +0%    1.5   6     1/8   32       164.5   16.2      1       -15 -16 24
bandwidth  tt       sampled  +0%    2     6     1/8   32       164.4   17.3      1       -16 -16 24
bandwidth  ss_hot   allpass  +0%    0.5   6     1/8   32       98.6    24.0      1       -18 -31 17
bandwidth  ss_hot   allpass  +0%    0.75  6     1/8   32       112.2   20.8      2       -17 -27 18
bandwidth  ss_hot   allpass  +0%    0.94  6     1/8   32       118.9   19.5      2       -17 -25 18
bandwidth  ss_hot   allpass  +0%    1.25  6     1/8   32       121.7   17.6      2       -16 -24 18
bandwidth  ss_hot   allpass  +0%    1.5   6     1/8   32       125.2   17.5      2       -15 -24 19
bandwidth  ss_hot   allpass  +0%    2     6     1/8   32       125.7   16.9      2       -16 -22 18
bandwidth  ss_hot   sampled  +0%    0.5   6     1/8   32       117.6   23.3      2       -15 -28 19
bandwidth  ss_hot   sampled  +0%    0.75  6     1/8   32       132.1   17.3      2       -15 -21 20
bandwidth  ss_hot   sampled  +0%    0.94  6     1/8   32       136.1   16.9      1       -15 -19 20
bandwidth  ss_hot   sampled  +0%    1.25  6     1/8   32       140.4   17.1      1       -16 -18 20
bandwidth  ss_hot   sampled  +0%    1.5   6     1/8   32       141.4   16.9      2       -15 -18 20
bandwidth  ss_hot   sampled  +0%    2     6     1/8   32       142.6   16.7      1       -15 -18 20
bandwidth  ss_cold  allpass  +0%    0.5   6     1/8   32       103.0   26.6      2       -18 -31 17
bandwidth  ss_cold  allpass  +0%    0.75  6     1/8   32       118.8   17.6      3       -16 -24 19
bandwidth  ss_cold  allpass  +0%    0.94  6     1/8   32       121.7   20.3      2       -16 -24 19
bandwidth  ss_cold  allpass  +0%    1.25  6     1/8   32       125.3   17.6      2       -16 -23 19
bandwidth  ss_cold  allpass  +0%    1.5   6     1/8   32       127.8   20.1      2       -15 -24 19
bandwidth  ss_cold  allpass  +0%    2     6     1/8   32       128.9   16.9      3       -15 -21 19
bandwidth  ss_cold  sampled  +0%    0.5   6     1/8   32       124.5   19.5      2       -15 -25 19
bandwidth  ss_cold  sampled  +0%    0.75  6     1/8   32       135.6   16.9      2       -15 -19 20
bandwidth  ss_cold  sampled  +0%    0.94  6     1/8   32       140.8   16.0      2       -15 -18 20
bandwidth  ss_cold  sampled  +0%    1.25  6     1/8   32       143.4   16.0      1       -15 -17 21
bandwidth  ss_cold  sampled  +0%    1.5   6     1/8   32       144.2   16.0      1       -15 -17 21
bandwidth  ss_cold  sampled  +0%    2     6     1/8   32       143.1   14.8      1       -15 -16 21
bandwidth  ff_cold  allpass  +0%    0.5   6     1/8   32       137.2   26.6      2       -18 -29 23
bandwidth  ff_cold  allpass  +0%    0.75  6     1/8   32       160.8   23.4      1       -15 -25 24
bandwidth  ff_cold  allpass  +0%    0.94  6     1/8   32       166.1   20.7      2       -14 -24 25
bandwidth  ff_cold  allpass  +0%    1.25  6     1/8   32       173.1   16.9      2       -13 -22 25
bandwidth  ff_cold  allpass  +0%    1.5   6     1/8   32       176.0   17.0      2       -14 -21 26
bandwidth  ff_cold  allpass  +0%    2     6     1/8   32       178.2   16.9      2       -13 -21 26
bandwidth  ff_cold  sampled  +0%    0.5   6     1/8   32       167.4   17.5      2       -14 -23 26
bandwidth  ff_cold  sampled  +0%    0.75  6     1/8   32       181.5   16.9      2       -16 -17 27
bandwidth  ff_cold  sampled  +0%    0.94  6     1/8   32       186.2   17.1      1       -16 -16 27
bandwidth  ff_cold  sampled  +0%    1.25  6     1/8   32       188.8   19.4      1       -16 -15 27
bandwidth  ff_cold  sampled  +0%    1.5   6     1/8   32       189.8   17.1      1       -16 -15 27
bandwidth  ff_cold  sampled  +0%    2     6     1/8   32       190.1   17.1      1       -16 -15 28
bandwidth  ff_hot   allpass  +0%    0.5   6     1/8   32       109.1   24.0      2       -18 -29 19
bandwidth  ff_hot   allpass  +0%    0.75  6     1/8   32       124.9   20.7      2       -15 -26 20
bandwidth  ff_hot   allpass  +0%    0.94  6     1/8   32       131.8   17.5      2       -13 -24 20
bandwidth  ff_hot   allpass  +0%    1.25  6     1/8   32       133.7   20.1      2       -14 -24 20
bandwidth  ff_hot   allpass  +0%    1.5   6     1/8   32       136.6   17.1      2       -15 -22 20
bandwidth  ff_hot   allpass  +0%    2     6     1/8   32       138.9   16.9      2       -14 -22 20
bandwidth  ff_hot   sampled  +0%    0.5   6     1/8   32       131.1   17.6      2       -15 -24 20
bandwidth  ff_hot   sampled  +0%    0.75  6     1/8   32       145.0   16.9      2       -15 -19 21
bandwidth  ff_hot   sampled  +0%    0.94  6     1/8   32       147.4   16.2      1       -16 -17 22
bandwidth  ff_hot   sampled  +0%    1.25  6     1/8   32       148.8   16.0      2       -15 -17 22
bandwidth  ff_hot   sampled  +0%    1.5   6     1/8   32       150.0   16.0      1       -15 -17 22
bandwidth  ff_hot   sampled  +0%    2     6     1/8   32       150.0   16.0      1       -15 -17 22
bits       tt       allpass  +15%   1.25  5     1/8   32       140.8   9.8       2       -7 -11 22
bits       tt       allpass  +15%   1.25  6     1/8   32       143.3   17.6      2       -15 -23 22
bits       tt       allpass  +15%   1.25  7     1/8   32       143.5   43.6      3       -32 -49 22
bits       tt       allpass  +15%   1.25  8     1/8   32       144.1   94.9      2       -64 -97 22
mu         tt       allpass  +15%   1.25  6     1/1   8        123.6   1.8       12      -15 -24 22
mu         tt       allpass  +15%   1.25  6     1/1   16       124.1   2.8       9       -17 -25 22
mu         tt       allpass  +15%   1.25  6     1/1   32       134.3   5.7       12      -16 -23 22
mu         tt       allpass  +15%   1.25  6     1/1   64       135.3   10.0      8       -16 -23 22
mu         tt       allpass  +15%   1.25  6     1/2   8        136.6   1.8       7       -16 -23 22
mu         tt       allpass  +15%   1.25  6     1/2   16       134.4   3.7       5       -16 -25 22
mu         tt       allpass  +15%   1.25  6     1/2   32       137.9   7.1       7       -15 -23 22
mu         tt       allpass  +15%   1.25  6     1/2   64       138.1   14.8      6       -15 -24 22
mu         tt       allpass  +15%   1.25  6     1/4   8        136.6   3.3       4       -16 -25 22
mu         tt       allpass  +15%   1.25  6     1/4   16       140.6   6.8       2       -17 -24 22
mu         tt       allpass  +15%   1.25  6     1/4   32       141.8   10.4      3       -15 -23 23
mu         tt       allpass  +15%   1.25  6     1/4   64       140.8   26.5      3       -15 -25 22
mu         tt       allpass  +15%   1.25  6     1/8   8        139.5   5.7       1       -16 -24 22
mu         tt       allpass  +15%   1.25  6     1/8   16       140.7   10.3      1       -17 -24 22
mu         tt       allpass  +15%   1.25  6     1/8   32       143.3   17.6      2       -15 -23 22
mu         tt       allpass  +15%   1.25  6     1/8   64       143.8   38.7      2       -15 -24 22
mu         tt       allpass  +15%   1.25  6     1/16  8        139.5   9.8       1       -16 -24 22
mu         tt       allpass  +15%   1.25  6     1/16  16       140.7   19.8      1       -17 -24 22
mu         tt       allpass  +15%   1.25  6     1/16  32       143.3   33.3      1       -15 -23 22
mu         tt       allpass  +15%   1.25  6     1/16  64       141.3   78.8      1       -15 -25 22
bits       ss_hot   allpass  +15%   1.25  5     1/8   32       113.7   10.2      2       -7 -13 19
bits       ss_hot   allpass  +15%   1.25  6     1/8   32       116.7   24.0      2       -15 -27 19
bits       ss_hot   allpass  +15%   1.25  7     1/8   32       116.7   53.4      2       -32 -56 19
bits       ss_hot   allpass  +15%   1.25  8     1/8   32       118.6   111.8     2       -64 -111 19
mu         ss_hot   allpass  +15%   1.25  6     1/1   8        103.8   1.2       13      -16 -26 19
mu         ss_hot   allpass  +15%   1.25  6     1/1   16       106.8   2.6       13      -16 -28 18
mu         ss_hot   allpass  +15%   1.25  6     1/1   32       107.6   5.3       11      -15 -26 19
mu         ss_hot   allpass  +15%   1.25  6     1/1   64       110.1   11.5      10      -13 -26 19
mu         ss_hot   allpass  +15%   1.25  6     1/2   8        109.5   1.7       8       -16 -26 19
mu         ss_hot   allpass  +15%   1.25  6     1/2   16       109.6   3.7       7       -16 -27 18
mu         ss_hot   allpass  +15%   1.25  6     1/2   32       109.3   7.3       7       -15 -27 19
mu         ss_hot   allpass  +15%   1.25  6     1/2   64       111.2   18.4      5       -14 -28 19
mu         ss_hot   allpass  +15%   1.25  6     1/4   8        115.3   3.3       4       -16 -27 19
mu         ss_hot   allpass  +15%   1.25  6     1/4   16       112.6   8.2       4       -16 -28 19
mu         ss_hot   allpass  +15%   1.25  6     1/4   32       114.5   11.0      4       -15 -27 19
mu         ss_hot   allpass  +15%   1.25  6     1/4   64       112.8   27.8      3       -14 -28 19
mu         ss_hot   allpass  +15%   1.25  6     1/8   8        115.3   5.8       2       -16 -27 19
mu         ss_hot   allpass  +15%   1.25  6     1/8   16       112.6   14.7      2       -16 -28 19
mu         ss_hot   allpass  +15%   1.25  6     1/8   32       116.7   24.0      2       -15 -27 19
mu         ss_hot   allpass  +15%   1.25  6     1/8   64       116.7   54.9      1       -15 -28 18
mu         ss_hot   allpass  +15%   1.25  6     1/16  8        115.6   11.5      1       -17 -27 18
mu         ss_hot   allpass  +15%   1.25  6     1/16  16       113.9   29.3      1       -17 -28 19
mu         ss_hot   allpass  +15%   1.25  6     1/16  32       116.7   43.5      1       -16 -27 19
mu         ss_hot   allpass  +15%   1.25  6     1/16  64       119.1   83.6      1       -15 -27 18
bits       ss_cold  allpass  +15%   1.25  5     1/8   32       116.5   8.7       3       -7 -12 19
bits       ss_cold  allpass  +15%   1.25  6     1/8   32       120.9   23.3      2       -15 -26 19
bits       ss_cold  allpass  +15%   1.25  7     1/8   32       122.1   50.1      2       -30 -52 19
bits       ss_cold  allpass  +15%   1.25  8     1/8   32       124.1   111.8     3       -60 -104 19
mu         ss_cold  allpass  +15%   1.25  6     1/1   8        109.9   1.2       14      -12 -25 19
mu         ss_cold  allpass  +15%   1.25  6     1/1   16       109.8   2.9       10      -16 -26 19
mu         ss_cold  allpass  +15%   1.25  6     1/1   32       111.0   5.7       12      -14 -25 20
mu         ss_cold  allpass  +15%   1.25  6     1/1   64       108.8   12.1      13      -11 -27 19
mu         ss_cold  allpass  +15%   1.25  6     1/2   8        117.4   1.7       6       -14 -25 19
mu         ss_cold  allpass  +15%   1.25  6     1/2   16       111.7   3.7       5       -16 -27 19
mu         ss_cold  allpass  +15%   1.25  6     1/2   32       118.5   7.1       6       -14 -25 19
mu         ss_cold  allpass  +15%   1.25  6     1/2   64       114.0   18.6      5       -15 -27 19
mu         ss_cold  allpass  +15%   1.25  6     1/4   8        120.0   2.6       3       -15 -25 19
mu         ss_cold  allpass  +15%   1.25  6     1/4   16       116.8   7.0       2       -15 -27 19
mu         ss_cold  allpass  +15%   1.25  6     1/4   32       120.9   10.4      3       -14 -25 19
mu         ss_cold  allpass  +15%   1.25  6     1/4   64       118.7   26.9      3       -15 -27 19
mu         ss_cold  allpass  +15%   1.25  6     1/8   8        120.4   5.0       1       -15 -25 19
mu         ss_cold  allpass  +15%   1.25  6     1/8   16       119.3   11.8      1       -15 -26 19
mu         ss_cold  allpass  +15%   1.25  6     1/8   32       120.9   23.3      2       -15 -26 19
mu         ss_cold  allpass  +15%   1.25  6     1/8   64       120.2   44.4      2       -14 -26 19
mu         ss_cold  allpass  +15%   1.25  6     1/16  8        120.4   9.8       1       -15 -25 19
mu         ss_cold  allpass  +15%   1.25  6     1/16  16       120.6   21.2      1       -15 -26 19
mu         ss_cold  allpass  +15%   1.25  6     1/16  32       122.0   39.8      1       -15 -26 19
mu         ss_cold  allpass  +15%   1.25  6     1/16  64       122.6   80.9      1       -14 -26 19
bits       ff_cold  allpass  +15%   1.25  5     1/8   32       162.7   9.9       2       -7 -11 26
bits       ff_cold  allpass  +15%   1.25  6     1/8   32       167.1   20.7      2       -15 -23 26
bits       ff_cold  allpass  +15%   1.25  7     1/8   32       168.5   43.6      2       -30 -47 26
bits       ff_cold  allpass  +15%   1.25  8     1/8   32       168.8   92.2      2       -61 -94 26
mu         ff_cold  allpass  +15%   1.25  6     1/1   8        150.9   1.4       11      -13 -22 26
mu         ff_cold  allpass  +15%   1.25  6     1/1   16       147.0   3.2       9       -15 -25 25
mu         ff_cold  allpass  +15%   1.25  6     1/1   32       151.2   6.6       14      -14 -23 26
mu         ff_cold  allpass  +15%   1.25  6     1/1   64       158.5   12.3      9       -13 -23 25
mu         ff_cold  allpass  +15%   1.25  6     1/2   8        159.7   2.0       6       -15 -21 26
mu         ff_cold  allpass  +15%   1.25  6     1/2   16       161.4   3.8       6       -15 -23 25
mu         ff_cold  allpass  +15%   1.25  6     1/2   32       161.2   7.7       8       -15 -23 26
mu         ff_cold  allpass  +15%   1.25  6     1/2   64       160.1   18.4      6       -14 -24 26
mu         ff_cold  allpass  +15%   1.25  6     1/4   8        163.2   2.5       4       -15 -22 26
mu         ff_cold  allpass  +15%   1.25  6     1/4   16       165.3   5.4       4       -15 -23 25
mu         ff_cold  allpass  +15%   1.25  6     1/4   32       166.0   10.6      3       -15 -23 26
mu         ff_cold  allpass  +15%   1.25  6     1/4   64       164.6   25.7      3       -15 -24 25
mu         ff_cold  allpass  +15%   1.25  6     1/8   8        165.2   4.7       2       -16 -22 26
mu         ff_cold  allpass  +15%   1.25  6     1/8   16       166.4   10.2      2       -15 -23 25
mu         ff_cold  allpass  +15%   1.25  6     1/8   32       167.1   20.7      2       -15 -23 26
mu         ff_cold  allpass  +15%   1.25  6     1/8   64       166.7   44.6      1       -15 -24 25
mu         ff_cold  allpass  +15%   1.25  6     1/16  8        167.1   8.4       2       -16 -22 25
mu         ff_cold  allpass  +15%   1.25  6     1/16  16       166.4   19.5      1       -15 -23 25
mu         ff_cold  allpass  +15%   1.25  6     1/16  32       167.5   36.6      1       -15 -23 26
mu         ff_cold  allpass  +15%   1.25  6     1/16  64       166.7   79.8      1       -15 -24 25
bits       ff_hot   allpass  +15%   1.25  5     1/8   32       129.2   7.8       2       -7 -11 20
bits       ff_hot   allpass  +15%   1.25  6     1/8   32       130.0   20.0      2       -15 -24 21
bits       ff_hot   allpass  +15%   1.25  7     1/8   32       131.8   39.5      2       -31 -48 21
bits       ff_hot   allpass  +15%   1.25  8     1/8   32       131.8   89.0      1       -63 -96 21
mu         ff_hot   allpass  +15%   1.25  6     1/1   8        113.0   1.2       13      -15 -24 20
mu         ff_hot   allpass  +15%   1.25  6     1/1   16       113.5   3.2       10      -17 -25 20
mu         ff_hot   allpass  +15%   1.25  6     1/1   32       121.7   5.4       12      -13 -23 20
mu         ff_hot   allpass  +15%   1.25  6     1/1   64       117.8   11.7      11      -14 -25 20
mu         ff_hot   allpass  +15%   1.25  6     1/2   8        124.1   1.7       8       -15 -23 20
mu         ff_hot   allpass  +15%   1.25  6     1/2   16       122.3   3.3       5       -16 -25 20
mu         ff_hot   allpass  +15%   1.25  6     1/2   32       127.9   7.0       6       -14 -23 20
mu         ff_hot   allpass  +15%   1.25  6     1/2   64       121.4   18.6      6       -13 -26 20
mu         ff_hot   allpass  +15%   1.25  6     1/4   8        128.7   2.5       3       -15 -24 20
mu         ff_hot   allpass  +15%   1.25  6     1/4   16       125.0   6.5       2       -16 -25 20
mu         ff_hot   allpass  +15%   1.25  6     1/4   32       129.7   10.6      3       -15 -24 21
mu         ff_hot   allpass  +15%   1.25  6     1/4   64       126.1   24.9      3       -15 -25 20
mu         ff_hot   allpass  +15%   1.25  6     1/8   8        128.7   4.9       2       -16 -24 20
mu         ff_hot   allpass  +15%   1.25  6     1/8   16       129.2   9.7       2       -16 -24 20
mu         ff_hot   allpass  +15%   1.25  6     1/8   32       130.0   20.0      2       -15 -24 21
mu         ff_hot   allpass  +15%   1.25  6     1/8   64       128.8   41.9      2       -15 -25 20
mu         ff_hot   allpass  +15%   1.25  6     1/16  8        128.7   9.1       1       -16 -24 20
mu         ff_hot   allpass  +15%   1.25  6     1/16  16       130.0   18.5      1       -16 -24 20
mu         ff_hot   allpass  +15%   1.25  6     1/16  32       131.3   36.4      1       -15 -24 21
mu         ff_hot   allpass  +15%   1.25  6     1/16  64       129.4   78.9      1       -15 -25 20
grid       tt       allpass  +10%   0.75  6     1/8   32       129.7   30.6      1       -16 -29 21
grid       tt       allpass  -10%   0.75  6     1/8   32       139.5   20.1      2       -15 -25 21
grid       tt       sampled  +10%   0.75  6     1/8   32       154.2   19.7      2       -17 -19 23
grid       tt       sampled  -10%   0.75  6     1/8   32       158.3   17.3      1       -15 -19 23
grid       tt       allpass  +10%   0.94  6     1/8   32       138.6   23.4      2       -15 -26 22
grid       tt       allpass  -10%   0.94  6     1/8   32       143.9   20.0      2       -15 -24 21
grid       tt       sampled  +10%   0.94  6     1/8   32       157.2   20.1      1       -17 -18 24
grid       tt       sampled  -10%   0.94  6     1/8   32       165.2   14.1      1       -13 -18 23
grid       tt       allpass  +10%   1.25  6     1/8   32       142.7   20.8      2       -14 -25 22
grid       tt       allpass  -10%   1.25  6     1/8   32       148.4   16.9      2       -16 -21 21
grid       tt       sampled  +10%   1.25  6     1/8   32       157.3   20.8      1       -16 -18 24
grid       tt       sampled  -10%   1.25  6     1/8   32       166.8   13.8      2       -13 -17 23
grid       tt       allpass  +10%   1.5   6     1/8   32       146.8   17.1      3       -15 -22 22
grid       tt       allpass  -10%   1.5   6     1/8   32       149.2   16.7      2       -15 -21 21
grid       tt       sampled  +10%   1.5   6     1/8   32       157.3   19.3      1       -17 -17 24
grid       tt       sampled  -10%   1.5   6     1/8   32       167.5   13.8      2       -14 -17 23
grid       tt       allpass  +10%   2     6     1/8   32       151.2   16.9      2       -14 -22 22
grid       tt       allpass  -10%   2     6     1/8   32       150.7   16.9      2       -15 -22 21
grid       tt       sampled  +10%   2     6     1/8   32       157.3   19.4      1       -17 -17 24
grid       tt       sampled  -10%   2     6     1/8   32       168.4   13.8      2       -14 -17 23
grid       tt       allpass  +15%   0.75  6     1/8   32       128.6   24.0      2       -17 -27 22
grid       tt       allpass  -15%   0.75  6     1/8   32       140.8   17.6      2       -16 -24 21
grid       tt       sampled  +15%   0.75  6     1/8   32       149.5   22.5      2       -18 -20 23
grid       tt       sampled  -15%   0.75  6     1/8   32       157.9   16.9      2       -13 -21 22
grid       tt       allpass  +15%   0.94  6     1/8   32       135.0   23.4      3       -16 -26 22
grid       tt       allpass  -15%   0.94  6     1/8   32       143.5   17.5      2       -16 -23 21
grid       tt       sampled  +15%   0.94  6     1/8   32       154.0   20.5      1       -18 -18 24
grid       tt       sampled  -15%   0.94  6     1/8   32       161.1   16.7      2       -13 -20 23
grid       tt       allpass  +15%   1.25  6     1/8   32       143.3   17.6      2       -15 -23 22
grid       tt       allpass  -15%   1.25  6     1/8   32       145.9   16.9      2       -16 -22 21
grid       tt       sampled  +15%   1.25  6     1/8   32       156.1   20.0      1       -18 -17 24
grid       tt       sampled  -15%   1.25  6     1/8   32       159.8   15.6      2       -14 -19 23
grid       tt       allpass  +15%   1.5   6     1/8   32       144.6   20.0      2       -14 -24 22
grid       tt       allpass  -15%   1.5   6     1/8   32       147.4   16.0      2       -17 -20 21
grid       tt       sampled  +15%   1.5   6     1/8   32       157.7   19.3      1       -17 -17 24
grid       tt       sampled  -15%   1.5   6     1/8   32       161.7   15.6      2       -14 -19 23
grid       tt       allpass  +15%   2     6     1/8   32       146.4   20.8      2       -13 -25 22
grid       tt       allpass  -15%   2     6     1/8   32       148.9   16.4      2       -16 -21 21
grid       tt       sampled  +15%   2     6     1/8   32       158.1   20.8      1       -17 -17 24
grid       tt       sampled  -15%   2     6     1/8   32       162.0   15.6      1       -14 -19 23
grid       tt       allpass  +20%   0.75  6     1/8   32       121.0   30.1      2       -18 -30 22
grid       tt       allpass  -20%   0.75  6     1/8   32       139.4   17.5      2       -18 -23 20
grid       tt       sampled  +20%   0.75  6     1/8   32       148.7   20.1      2       -18 -19 24
grid       tt       sampled  -20%   0.75  6     1/8   32       157.0   15.8      2       -13 -21 22
grid       tt       allpass  +20%   0.94  6     1/8   32       126.6   30.6      2       -17 -29 22
grid       tt       allpass  -20%   0.94  6     1/8   32       142.8   17.5      2       -18 -22 20
grid       tt       sampled  +20%   0.94  6     1/8   32       151.8   23.3      1       -18 -19 24
grid       tt       sampled  -20%   0.94  6     1/8   32       161.1   14.4      2       -13 -20 22
grid       tt       allpass  +20%   1.25  6     1/8   32       136.9   23.4      2       -15 -26 22
grid       tt       allpass  -20%   1.25  6     1/8   32       146.9   17.0      2       -17 -21 20
grid       tt       sampled  +20%   1.25  6     1/8   32       157.8   19.7      1       -17 -17 24
grid       tt       sampled  -20%   1.25  6     1/8   32       160.8   16.7      3       -12 -20 22
grid       tt       allpass  +20%   1.5   6     1/8   32       138.9   30.6      1       -13 -28 22
grid       tt       allpass  -20%   1.5   6     1/8   32       145.8   15.8      2       -16 -21 21
grid       tt       sampled  +20%   1.5   6     1/8   32       160.8   20.0      2       -17 -17 24
grid       tt       sampled  -20%   1.5   6     1/8   32       161.6   16.7      2       -13 -20 22
grid       tt       allpass  +20%   2     6     1/8   32       145.4   20.1      2       -14 -24 23
grid       tt       allpass  -20%   2     6     1/8   32       147.4   16.8      2       -15 -22 21
grid       tt       sampled  +20%   2     6     1/8   32       161.8   17.1      1       -17 -16 24
grid       tt       sampled  -20%   2     6     1/8   32       162.4   16.3      2       -13 -20 22
grid       tt       allpass  +25%   0.75  6     1/8   32       119.6   30.6      1       -16 -31 22
grid       tt       allpass  -25%   0.75  6     1/8   32       137.6   17.6      2       -17 -24 20
grid       tt       sampled  +25%   0.75  6     1/8   32       145.9   21.7      1       -18 -20 24
grid       tt       sampled  -25%   0.75  6     1/8   32       150.9   17.6      2       -12 -24 21
grid       tt       allpass  +25%   0.94  6     1/8   32       125.1   40.3      1       -15 -31 22
grid       tt       allpass  -25%   0.94  6     1/8   32       140.3   17.5      3       -17 -23 20
grid       tt       sampled  +25%   0.94  6     1/8   32       152.4   20.8      1       -17 -19 24
grid       tt       sampled  -25%   0.94  6     1/8   32       154.4   17.0      2       -12 -23 21
grid       tt       allpass  +25%   1.25  6     1/8   32       134.9   30.6      1       -14 -29 22
grid       tt       allpass  -25%   1.25  6     1/8   32       143.4   17.1      2       -17 -22 20
grid       tt       sampled  +25%   1.25  6     1/8   32       156.4   20.8      1       -17 -17 24
grid       tt       sampled  -25%   1.25  6     1/8   32       154.5   17.0      2       -12 -23 21
grid       tt       allpass  +25%   1.5   6     1/8   32       138.3   23.4      2       -15 -26 22
grid       tt       allpass  -25%   1.5   6     1/8   32       145.7   17.1      2       -18 -20 20
grid       tt       sampled  +25%   1.5   6     1/8   32       156.8   17.5      2       -17 -16 24
grid       tt       sampled  -25%   1.5   6     1/8   32       153.7   17.0      2       -12 -23 21
grid       tt       allpass  +25%   2     6     1/8   32       141.6   24.0      2       -14 -26 23
grid       tt       allpass  -25%   2     6     1/8   32       145.2   16.9      2       -17 -21 20
grid       tt       sampled  +25%   2     6     1/8   32       157.0   17.5      2       -17 -16 24
grid       tt       sampled  -25%   2     6     1/8   32       153.8   17.0      2       -12 -23 21
grid       tt       allpass  +30%   0.75  6     1/8   32       114.0   27.4      1       -17 -31 22
grid       tt       allpass  -30%   0.75  6     1/8   32       136.6   17.6      2       -19 -23 19
grid       tt       sampled  +30%   0.75  6     1/8   32       139.1   19.3      1       -18 -19 24
grid       tt       sampled  -30%   0.75  6     1/8   32       143.8   17.5      2       -12 -26 20
grid       tt       allpass  +30%   0.94  6     1/8   32       119.9   33.8      1       -17 -31 22
grid       tt       allpass  -30%   0.94  6     1/8   32       137.3   17.5      2       -18 -23 19
grid       tt       sampled  +30%   0.94  6     1/8   32       146.4   19.3      2       -18 -18 24
grid       tt       sampled  -30%   0.94  6     1/8   32       146.9   20.0      2       -12 -26 20
grid       tt       allpass  +30%   1.25  6     1/8   32       127.6   27.4      2       -16 -29 23
grid       tt       allpass  -30%   1.25  6     1/8   32       140.5   17.0      2       -18 -22 19
grid       tt       sampled  +30%   1.25  6     1/8   32       150.6   18.4      1       -17 -17 24
grid       tt       sampled  -30%   1.25  6     1/8   32       146.3   17.6      2       -12 -26 20
grid       tt       allpass  +30%   1.5   6     1/8   32       134.8   30.1      1       -14 -29 22
grid       tt       allpass  -30%   1.5   6     1/8   32       139.8   17.1      2       -18 -22 19
grid       tt       sampled  +30%   1.5   6     1/8   32       151.1   17.1      1       -17 -16 24
grid       tt       sampled  -30%   1.5   6     1/8   32       145.7   17.3      2       -11 -26 20
grid       tt       allpass  +30%   2     6     1/8   32       139.2   26.5      1       -12 -28 22
grid       tt       allpass  -30%   2     6     1/8   32       141.9   16.9      2       -17 -22 19
grid       tt       sampled  +30%   2     6     1/8   32       152.6   18.4      1       -17 -16 24
grid       tt       sampled  -30%   2     6     1/8   32       141.2   19.7      2       -11 -28 19
grid       ss_hot   allpass  +10%   0.75  6     1/8   32       107.8   23.5      2       -18 -28 18
grid       ss_hot   allpass  -10%   0.75  6     1/8   32       115.1   20.3      2       -17 -26 18
grid       ss_hot   sampled  +10%   0.75  6     1/8   32       129.2   19.7      1       -16 -22 20
grid       ss_hot   sampled  -10%   0.75  6     1/8   32       134.5   16.7      2       -13 -22 19
grid       ss_hot   allpass  +10%   0.94  6     1/8   32       115.1   20.8      2       -17 -26 19
grid       ss_hot   allpass  -10%   0.94  6     1/8   32       117.7   20.7      2       -17 -25 18
grid       ss_hot   sampled  +10%   0.94  6     1/8   32       131.5   19.7      1       -17 -20 20
grid       ss_hot   sampled  -10%   0.94  6     1/8   32       137.3   14.8      2       -14 -20 20
grid       ss_hot   allpass  +10%   1.25  6     1/8   32       119.1   23.4      1       -17 -26 19
grid       ss_hot   allpass  -10%   1.25  6     1/8   32       122.2   17.5      2       -17 -24 18
grid       ss_hot   sampled  +10%   1.25  6     1/8   32       136.0   19.7      1       -17 -18 21
grid       ss_hot   sampled  -10%   1.25  6     1/8   32       138.2   16.2      2       -15 -19 20
grid       ss_hot   allpass  +10%   1.5   6     1/8   32       122.9   20.1      2       -15 -25 19
grid       ss_hot   allpass  -10%   1.5   6     1/8   32       122.1   17.1      3       -16 -24 18
grid       ss_hot   sampled  +10%   1.5   6     1/8   32       135.8   23.8      1       -18 -18 20
grid       ss_hot   sampled  -10%   1.5   6     1/8   32       138.0   15.6      2       -15 -19 20
grid       ss_hot   allpass  +10%   2     6     1/8   32       124.2   20.8      3       -14 -26 19
grid       ss_hot   allpass  -10%   2     6     1/8   32       125.8   16.9      2       -17 -22 18
grid       ss_hot   sampled  +10%   2     6     1/8   32       139.2   16.0      2       -16 -18 20
grid       ss_hot   sampled  -10%   2     6     1/8   32       144.2   13.8      1       -13 -18 20
grid       ss_hot   allpass  +15%   0.75  6     1/8   32       104.5   29.9      1       -17 -31 18
grid       ss_hot   allpass  -15%   0.75  6     1/8   32       117.1   17.6      2       -16 -26 17
grid       ss_hot   sampled  +15%   0.75  6     1/8   32       122.8   23.3      1       -18 -23 20
grid       ss_hot   sampled  -15%   0.75  6     1/8   32       133.5   16.9      2       -13 -23 19
grid       ss_hot   allpass  +15%   0.94  6     1/8   32       111.6   24.0      2       -16 -28 19
grid       ss_hot   allpass  -15%   0.94  6     1/8   32       119.4   17.6      2       -18 -24 17
grid       ss_hot   sampled  +15%   0.94  6     1/8   32       130.9   22.7      1       -18 -20 20
grid       ss_hot   sampled  -15%   0.94  6     1/8   32       137.5   14.3      2       -13 -21 19
grid       ss_hot   allpass  +15%   1.25  6     1/8   32       116.7   24.0      2       -15 -27 19
grid       ss_hot   allpass  -15%   1.25  6     1/8   32       121.4   17.5      2       -18 -23 18
grid       ss_hot   sampled  +15%   1.25  6     1/8   32       131.8   27.0      1       -19 -19 20
grid       ss_hot   sampled  -15%   1.25  6     1/8   32       138.7   14.2      1       -13 -20 19
grid       ss_hot   allpass  +15%   1.5   6     1/8   32       117.3   20.8      3       -16 -25 19
grid       ss_hot   allpass  -15%   1.5   6     1/8   32       124.1   17.1      2       -17 -23 18
grid       ss_hot   sampled  +15%   1.5   6     1/8   32       133.0   23.3      1       -18 -18 21
grid       ss_hot   sampled  -15%   1.5   6     1/8   32       138.8   14.3      1       -13 -20 19
grid       ss_hot   allpass  +15%   2     6     1/8   32       122.6   20.3      2       -15 -25 19
grid       ss_hot   allpass  -15%   2     6     1/8   32       124.2   16.9      2       -16 -23 18
grid       ss_hot   sampled  +15%   2     6     1/8   32       135.3   20.1      1       -17 -18 21
grid       ss_hot   sampled  -15%   2     6     1/8   32       139.4   14.3      3       -13 -20 20
grid       ss_hot   allpass  +20%   0.75  6     1/8   32       101.1   26.6      1       -16 -31 18
grid       ss_hot   allpass  -20%   0.75  6     1/8   32       114.3   20.3      2       -18 -26 17
grid       ss_hot   sampled  +20%   0.75  6     1/8   32       120.5   23.3      1       -18 -23 20
grid       ss_hot   sampled  -20%   0.75  6     1/8   32       131.3   17.0      2       -13 -24 19
grid       ss_hot   allpass  +20%   0.94  6     1/8   32       108.4   30.1      1       -16 -31 19
grid       ss_hot   allpass  -20%   0.94  6     1/8   32       117.5   20.0      3       -18 -25 17
grid       ss_hot   sampled  +20%   0.94  6     1/8   32       127.5   23.8      1       -19 -21 20
grid       ss_hot   sampled  -20%   0.94  6     1/8   32       134.6   16.4      2       -13 -22 19
grid       ss_hot   allpass  +20%   1.25  6     1/8   32       110.5   30.6      2       -16 -30 19
grid       ss_hot   allpass  -20%   1.25  6     1/8   32       120.8   17.6      2       -17 -24 17
grid       ss_hot   sampled  +20%   1.25  6     1/8   32       131.3   26.2      1       -19 -19 21
grid       ss_hot   sampled  -20%   1.25  6     1/8   32       135.4   16.3      2       -14 -21 19
grid       ss_hot   allpass  +20%   1.5   6     1/8   32       111.9   24.1      3       -16 -28 19
grid       ss_hot   allpass  -20%   1.5   6     1/8   32       121.6   17.6      2       -18 -23 17
grid       ss_hot   sampled  +20%   1.5   6     1/8   32       133.0   20.0      1       -18 -18 21
grid       ss_hot   sampled  -20%   1.5   6     1/8   32       134.3   17.1      3       -14 -22 19
grid       ss_hot   allpass  +20%   2     6     1/8   32       114.6   27.4      2       -15 -29 19
grid       ss_hot   allpass  -20%   2     6     1/8   32       122.6   17.5      2       -17 -23 17
grid       ss_hot   sampled  +20%   2     6     1/8   32       132.5   23.3      1       -18 -19 21
grid       ss_hot   sampled  -20%   2     6     1/8   32       139.9   14.0      2       -13 -20 19
grid       ss_hot   allpass  +25%   0.75  6     1/8   32       96.1    26.6      2       -19 -31 19
grid       ss_hot   allpass  -25%   0.75  6     1/8   32       112.7   19.7      2       -19 -25 17
grid       ss_hot   sampled  +25%   0.75  6     1/8   32       113.3   30.6      1       -20 -25 20
grid       ss_hot   sampled  -25%   0.75  6     1/8   32       128.4   17.0      2       -13 -25 18
grid       ss_hot   allpass  +25%   0.94  6     1/8   32       104.2   27.4      2       -18 -31 19
grid       ss_hot   allpass  -25%   0.94  6     1/8   32       115.4   19.7      2       -19 -24 17
grid       ss_hot   sampled  +25%   0.94  6     1/8   32       125.1   23.4      1       -19 -21 21
grid       ss_hot   sampled  -25%   0.94  6     1/8   32       131.6   16.9      2       -12 -24 18
grid       ss_hot   allpass  +25%   1.25  6     1/8   32       104.8   33.8      2       -17 -31 19
grid       ss_hot   allpass  -25%   1.25  6     1/8   32       117.6   17.6      2       -19 -23 17
grid       ss_hot   sampled  +25%   1.25  6     1/8   32       130.2   23.3      1       -19 -19 21
grid       ss_hot   sampled  -25%   1.25  6     1/8   32       132.2   17.0      3       -12 -24 18
grid       ss_hot   allpass  +25%   1.5   6     1/8   32       109.3   37.1      1       -15 -31 19
grid       ss_hot   allpass  -25%   1.5   6     1/8   32       121.2   17.4      2       -18 -23 17
grid       ss_hot   sampled  +25%   1.5   6     1/8   32       131.5   22.7      1       -19 -19 21
grid       ss_hot   sampled  -25%   1.5   6     1/8   32       131.6   17.0      2       -12 -24 18
grid       ss_hot   allpass  +25%   2     6     1/8   32       115.9   23.5      2       -16 -27 19
grid       ss_hot   allpass  -25%   2     6     1/8   32       120.1   17.5      2       -17 -24 17
grid       ss_hot   sampled  +25%   2     6     1/8   32       130.9   20.8      1       -18 -19 21
grid       ss_hot   sampled  -25%   2     6     1/8   32       132.9   17.0      2       -13 -24 18
grid       ss_hot   allpass  +30%   0.75  6     1/8   32       89.1    27.0      1       -19 -31 19
grid       ss_hot   allpass  -30%   0.75  6     1/8   32       112.1   19.5      2       -19 -26 16
grid       ss_hot   sampled  +30%   0.75  6     1/8   32       113.5   29.4      1       -21 -24 20
grid       ss_hot   sampled  -30%   0.75  6     1/8   32       121.9   20.0      2       -12 -28 17
grid       ss_hot   allpass  +30%   0.94  6     1/8   32       99.5    27.3      1       -16 -31 19
grid       ss_hot   allpass  -30%   0.94  6     1/8   32       114.0   17.9      2       -18 -25 16
grid       ss_hot   sampled  +30%   0.94  6     1/8   32       122.3   27.3      1       -20 -22 21
grid       ss_hot   sampled  -30%   0.94  6     1/8   32       124.8   17.3      2       -12 -27 17
grid       ss_hot   allpass  +30%   1.25  6     1/8   32       107.8   30.6      1       -15 -31 19
grid       ss_hot   allpass  -30%   1.25  6     1/8   32       117.0   17.4      2       -18 -24 16
grid       ss_hot   sampled  +30%   1.25  6     1/8   32       127.8   20.8      2       -19 -20 21
grid       ss_hot   sampled  -30%   1.25  6     1/8   32       125.1   17.3      2       -12 -27 17
grid       ss_hot   allpass  +30%   1.5   6     1/8   32       106.4   37.1      1       -16 -31 19
grid       ss_hot   allpass  -30%   1.5   6     1/8   32       117.4   18.0      2       -20 -23 16
grid       ss_hot   sampled  +30%   1.5   6     1/8   32       129.3   19.7      2       -18 -19 21
grid       ss_hot   sampled  -30%   1.5   6     1/8   32       124.8   17.5      2       -12 -27 17
grid       ss_hot   allpass  +30%   2     6     1/8   32       110.4   30.6      2       -15 -30 20
grid       ss_hot   allpass  -30%   2     6     1/8   32       117.0   17.9      2       -19 -24 16
grid       ss_hot   sampled  +30%   2     6     1/8   32       129.3   24.0      2       -19 -20 21
grid       ss_hot   sampled  -30%   2     6     1/8   32       125.5   17.3      2       -12 -27 17
grid       ss_cold  allpass  +10%   0.75  6     1/8   32       112.7   24.0      2       -17 -27 19
grid       ss_cold  allpass  -10%   0.75  6     1/8   32       116.9   20.1      2       -17 -25 18
grid       ss_cold  sampled  +10%   0.75  6     1/8   32       130.7   22.7      1       -18 -19 20
grid       ss_cold  sampled  -10%   0.75  6     1/8   32       136.4   15.6      2       -14 -20 20
grid       ss_cold  allpass  +10%   0.94  6     1/8   32       119.1   20.8      2       -16 -25 19
grid       ss_cold  allpass  -10%   0.94  6     1/8   32       124.0   17.1      2       -16 -23 18
grid       ss_cold  sampled  +10%   0.94  6     1/8   32       134.5   17.1      1       -17 -18 21
grid       ss_cold  sampled  -10%   0.94  6     1/8   32       139.8   13.8      1       -14 -18 20
grid       ss_cold  allpass  +10%   1.25  6     1/8   32       123.6   17.4      3       -16 -23 19
grid       ss_cold  allpass  -10%   1.25  6     1/8   32       127.4   17.0      2       -16 -22 18
grid       ss_cold  sampled  +10%   1.25  6     1/8   32       134.3   20.1      1       -17 -18 21
grid       ss_cold  sampled  -10%   1.25  6     1/8   32       144.7   14.1      2       -13 -18 20
grid       ss_cold  allpass  +10%   1.5   6     1/8   32       127.1   20.3      2       -14 -24 19
grid       ss_cold  allpass  -10%   1.5   6     1/8   32       128.2   16.4      2       -15 -22 18
grid       ss_cold  sampled  +10%   1.5   6     1/8   32       134.8   20.0      1       -17 -18 21
grid       ss_cold  sampled  -10%   1.5   6     1/8   32       145.1   13.8      1       -13 -17 20
grid       ss_cold  allpass  +10%   2     6     1/8   32       129.4   17.6      2       -13 -24 19
grid       ss_cold  allpass  -10%   2     6     1/8   32       130.0   16.7      2       -16 -21 18
grid       ss_cold  sampled  +10%   2     6     1/8   32       136.6   19.4      1       -17 -17 21
grid       ss_cold  sampled  -10%   2     6     1/8   32       145.3   13.8      1       -13 -17 20
grid       ss_cold  allpass  +15%   0.75  6     1/8   32       108.7   27.2      2       -17 -29 19
grid       ss_cold  allpass  -15%   0.75  6     1/8   32       118.2   20.8      2       -16 -26 18
grid       ss_cold  sampled  +15%   0.75  6     1/8   32       127.9   20.5      1       -18 -20 21
grid       ss_cold  sampled  -15%   0.75  6     1/8   32       137.0   14.3      1       -12 -21 19
grid       ss_cold  allpass  +15%   0.94  6     1/8   32       111.9   24.1      2       -16 -28 19
grid       ss_cold  allpass  -15%   0.94  6     1/8   32       122.9   17.1      2       -15 -24 18
grid       ss_cold  sampled  +15%   0.94  6     1/8   32       131.6   22.9      1       -18 -19 21
grid       ss_cold  sampled  -15%   0.94  6     1/8   32       138.0   14.3      2       -13 -20 20
grid       ss_cold  allpass  +15%   1.25  6     1/8   32       120.9   23.3      2       -15 -26 19
grid       ss_cold  allpass  -15%   1.25  6     1/8   32       127.0   16.9      2       -15 -23 18
grid       ss_cold  sampled  +15%   1.25  6     1/8   32       133.9   23.3      1       -18 -18 21
grid       ss_cold  sampled  -15%   1.25  6     1/8   32       140.8   14.8      1       -14 -19 20
grid       ss_cold  allpass  +15%   1.5   6     1/8   32       122.9   20.7      2       -13 -26 19
grid       ss_cold  allpass  -15%   1.5   6     1/8   32       127.6   16.9      2       -17 -21 18
grid       ss_cold  sampled  +15%   1.5   6     1/8   32       134.4   23.2      1       -17 -18 21
grid       ss_cold  sampled  -15%   1.5   6     1/8   32       140.8   14.8      2       -14 -19 20
grid       ss_cold  allpass  +15%   2     6     1/8   32       128.7   17.5      2       -14 -23 20
grid       ss_cold  allpass  -15%   2     6     1/8   32       128.9   16.4      2       -15 -22 18
grid       ss_cold  sampled  +15%   2     6     1/8   32       134.4   24.0      1       -17 -18 21
grid       ss_cold  sampled  -15%   2     6     1/8   32       140.0   16.3      2       -13 -20 20
grid       ss_cold  allpass  +20%   0.75  6     1/8   32       106.8   30.1      1       -15 -31 18
grid       ss_cold  allpass  -20%   0.75  6     1/8   32       119.3   17.1      2       -17 -24 17
grid       ss_cold  sampled  +20%   0.75  6     1/8   32       126.7   23.8      1       -19 -20 21
grid       ss_cold  sampled  -20%   0.75  6     1/8   32       134.5   16.9      2       -13 -22 19
grid       ss_cold  allpass  +20%   0.94  6     1/8   32       108.9   40.3      1       -15 -31 19
grid       ss_cold  allpass  -20%   0.94  6     1/8   32       123.2   17.1      2       -17 -23 18
grid       ss_cold  sampled  +20%   0.94  6     1/8   32       131.5   24.0      1       -18 -19 21
grid       ss_cold  sampled  -20%   0.94  6     1/8   32       137.8   16.3      2       -13 -21 19
grid       ss_cold  allpass  +20%   1.25  6     1/8   32       117.7   26.6      2       -14 -28 20
grid       ss_cold  allpass  -20%   1.25  6     1/8   32       126.1   16.4      1       -16 -22 18
grid       ss_cold  sampled  +20%   1.25  6     1/8   32       132.7   26.5      1       -18 -19 21
grid       ss_cold  sampled  -20%   1.25  6     1/8   32       139.5   14.3      2       -12 -20 19
grid       ss_cold  allpass  +20%   1.5   6     1/8   32       122.8   20.3      2       -15 -25 20
grid       ss_cold  allpass  -20%   1.5   6     1/8   32       126.0   17.1      2       -16 -23 18
grid       ss_cold  sampled  +20%   1.5   6     1/8   32       134.5   23.2      1       -17 -18 21
grid       ss_cold  sampled  -20%   1.5   6     1/8   32       139.5   16.3      2       -12 -20 19
grid       ss_cold  allpass  +20%   2     6     1/8   32       125.7   20.1      2       -13 -25 20
grid       ss_cold  allpass  -20%   2     6     1/8   32       125.8   17.5      2       -17 -22 18
grid       ss_cold  sampled  +20%   2     6     1/8   32       133.9   23.3      2       -18 -18 21
grid       ss_cold  sampled  -20%   2     6     1/8   32       140.0   14.3      1       -12 -20 19
grid       ss_cold  allpass  +25%   0.75  6     1/8   32       102.5   27.4      1       -17 -31 19
grid       ss_cold  allpass  -25%   0.75  6     1/8   32       118.6   17.6      2       -16 -25 17
grid       ss_cold  sampled  +25%   0.75  6     1/8   32       123.2   24.0      1       -19 -21 21
grid       ss_cold  sampled  -25%   0.75  6     1/8   32       131.6   17.0      2       -12 -24 18
grid       ss_cold  allpass  +25%   0.94  6     1/8   32       106.1   37.1      1       -16 -31 19
grid       ss_cold  allpass  -25%   0.94  6     1/8   32       120.6   17.5      2       -18 -22 17
grid       ss_cold  sampled  +25%   0.94  6     1/8   32       129.3   20.8      1       -18 -19 21
grid       ss_cold  sampled  -25%   0.94  6     1/8   32       131.8   17.5      2       -12 -24 18
grid       ss_cold  allpass  +25%   1.25  6     1/8   32       114.1   24.1      2       -15 -28 19
grid       ss_cold  allpass  -25%   1.25  6     1/8   32       123.4   17.5      2       -18 -22 17
grid       ss_cold  sampled  +25%   1.25  6     1/8   32       132.9   24.0      2       -18 -19 21
grid       ss_cold  sampled  -25%   1.25  6     1/8   32       133.0   16.9      1       -12 -23 19
grid       ss_cold  allpass  +25%   1.5   6     1/8   32       117.7   26.6      1       -14 -28 20
grid       ss_cold  allpass  -25%   1.5   6     1/8   32       124.7   16.9      2       -17 -22 17
grid       ss_cold  sampled  +25%   1.5   6     1/8   32       135.2   23.2      1       -17 -18 21
grid       ss_cold  sampled  -25%   1.5   6     1/8   32       133.4   17.0      2       -12 -23 19
grid       ss_cold  allpass  +25%   2     6     1/8   32       123.0   20.8      2       -14 -25 20
grid       ss_cold  allpass  -25%   2     6     1/8   32       124.8   17.0      2       -16 -23 17
grid       ss_cold  sampled  +25%   2     6     1/8   32       138.2   20.0      2       -17 -17 21
grid       ss_cold  sampled  -25%   2     6     1/8   32       133.4   17.0      2       -12 -23 18
grid       ss_cold  allpass  +30%   0.75  6     1/8   32       96.0    26.8      1       -16 -31 19
grid       ss_cold  allpass  -30%   0.75  6     1/8   32       118.0   17.9      1       -18 -24 17
grid       ss_cold  sampled  +30%   0.75  6     1/8   32       118.5   29.4      2       -20 -22 21
grid       ss_cold  sampled  -30%   0.75  6     1/8   32       124.7   20.0      2       -12 -27 17
grid       ss_cold  allpass  +30%   0.94  6     1/8   32       105.1   27.4      1       -15 -31 19
grid       ss_cold  allpass  -30%   0.94  6     1/8   32       120.4   17.4      2       -18 -23 17
grid       ss_cold  sampled  +30%   0.94  6     1/8   32       125.1   17.5      1       -17 -18 21
grid       ss_cold  sampled  -30%   0.94  6     1/8   32       123.7   20.7      2       -12 -28 17
grid       ss_cold  allpass  +30%   1.25  6     1/8   32       110.6   33.8      1       -14 -31 19
grid       ss_cold  allpass  -30%   1.25  6     1/8   32       122.9   17.1      2       -18 -22 17
grid       ss_cold  sampled  +30%   1.25  6     1/8   32       129.9   18.4      1       -17 -17 21
grid       ss_cold  sampled  -30%   1.25  6     1/8   32       125.6   19.5      2       -12 -27 17
grid       ss_cold  allpass  +30%   1.5   6     1/8   32       113.9   26.6      2       -16 -28 20
grid       ss_cold  allpass  -30%   1.5   6     1/8   32       120.7   17.6      2       -19 -22 17
grid       ss_cold  sampled  +30%   1.5   6     1/8   32       130.7   17.5      1       -17 -16 21
grid       ss_cold  sampled  -30%   1.5   6     1/8   32       126.8   17.9      2       -12 -27 17
grid       ss_cold  allpass  +30%   2     6     1/8   32       117.0   26.8      2       -15 -28 20
grid       ss_cold  allpass  -30%   2     6     1/8   32       120.6   17.1      3       -18 -22 17
grid       ss_cold  sampled  +30%   2     6     1/8   32       132.3   16.7      1       -17 -16 21
grid       ss_cold  sampled  -30%   2     6     1/8   32       126.4   17.1      2       -11 -27 17
grid       ff_cold  allpass  +10%   0.75  6     1/8   32       152.7   24.1      2       -16 -27 25
grid       ff_cold  allpass  -10%   0.75  6     1/8   32       162.0   17.5      3       -17 -22 24
grid       ff_cold  sampled  +10%   0.75  6     1/8   32       173.2   22.7      1       -18 -18 27
grid       ff_cold  sampled  -10%   0.75  6     1/8   32       183.3   16.9      1       -14 -19 26
grid       ff_cold  allpass  +10%   0.94  6     1/8   32       159.3   24.1      2       -14 -26 25
grid       ff_cold  allpass  -10%   0.94  6     1/8   32       169.7   17.5      2       -16 -21 25
grid       ff_cold  sampled  +10%   0.94  6     1/8   32       182.6   22.7      1       -17 -17 27
grid       ff_cold  sampled  -10%   0.94  6     1/8   32       187.2   14.3      2       -14 -17 27
grid       ff_cold  allpass  +10%   1.25  6     1/8   32       170.4   17.6      2       -13 -23 25
grid       ff_cold  allpass  -10%   1.25  6     1/8   32       171.9   16.9      2       -16 -20 25
grid       ff_cold  sampled  +10%   1.25  6     1/8   32       185.9   17.1      2       -16 -16 27
grid       ff_cold  sampled  -10%   1.25  6     1/8   32       189.1   13.9      1       -14 -16 27
grid       ff_cold  allpass  +10%   1.5   6     1/8   32       171.9   20.1      2       -15 -22 26
grid       ff_cold  allpass  -10%   1.5   6     1/8   32       172.6   16.9      2       -15 -21 25
grid       ff_cold  sampled  +10%   1.5   6     1/8   32       186.5   17.5      2       -16 -16 27
grid       ff_cold  sampled  -10%   1.5   6     1/8   32       189.6   16.1      1       -15 -16 27
grid       ff_cold  allpass  +10%   2     6     1/8   32       175.2   17.5      2       -13 -22 26
grid       ff_cold  allpass  -10%   2     6     1/8   32       174.8   16.9      2       -14 -21 25
grid       ff_cold  sampled  +10%   2     6     1/8   32       187.0   16.4      1       -16 -15 28
grid       ff_cold  sampled  -10%   2     6     1/8   32       189.2   14.1      1       -14 -16 27
grid       ff_cold  allpass  +15%   0.75  6     1/8   32       143.7   27.4      2       -17 -28 25
grid       ff_cold  allpass  -15%   0.75  6     1/8   32       163.7   20.0      2       -16 -23 24
grid       ff_cold  sampled  +15%   0.75  6     1/8   32       176.5   19.4      1       -17 -17 27
grid       ff_cold  sampled  -15%   0.75  6     1/8   32       178.4   20.0      2       -13 -21 26
grid       ff_cold  allpass  +15%   0.94  6     1/8   32       160.9   20.7      2       -15 -24 25
grid       ff_cold  allpass  -15%   0.94  6     1/8   32       168.6   17.5      2       -15 -22 24
grid       ff_cold  sampled  +15%   0.94  6     1/8   32       182.3   19.7      1       -17 -17 27
grid       ff_cold  sampled  -15%   0.94  6     1/8   32       186.2   14.3      2       -13 -18 26
grid       ff_cold  allpass  +15%   1.25  6     1/8   32       167.1   20.7      2       -15 -23 26
grid       ff_cold  allpass  -15%   1.25  6     1/8   32       173.2   17.0      2       -15 -21 24
grid       ff_cold  sampled  +15%   1.25  6     1/8   32       185.4   17.5      2       -16 -16 27
grid       ff_cold  sampled  -15%   1.25  6     1/8   32       187.3   14.3      2       -13 -18 26
grid       ff_cold  allpass  +15%   1.5   6     1/8   32       168.4   20.7      2       -14 -24 26
grid       ff_cold  allpass  -15%   1.5   6     1/8   32       175.2   16.7      2       -16 -19 24
grid       ff_cold  sampled  +15%   1.5   6     1/8   32       185.9   16.0      2       -16 -15 28
grid       ff_cold  sampled  -15%   1.5   6     1/8   32       187.7   16.9      2       -13 -18 26
grid       ff_cold  allpass  +15%   2     6     1/8   32       170.7   20.7      2       -13 -24 26
grid       ff_cold  allpass  -15%   2     6     1/8   32       175.2   16.8      2       -15 -20 24
grid       ff_cold  sampled  +15%   2     6     1/8   32       186.7   22.9      2       -16 -16 28
grid       ff_cold  sampled  -15%   2     6     1/8   32       185.7   16.9      2       -14 -18 26
grid       ff_cold  allpass  +20%   0.75  6     1/8   32       143.0   37.1      1       -16 -30 25
grid       ff_cold  allpass  -20%   0.75  6     1/8   32       163.8   17.0      2       -17 -22 24
grid       ff_cold  sampled  +20%   0.75  6     1/8   32       174.1   17.3      1       -17 -17 27
grid       ff_cold  sampled  -20%   0.75  6     1/8   32       179.8   17.1      2       -13 -21 25
grid       ff_cold  allpass  +20%   0.94  6     1/8   32       154.7   26.8      2       -15 -27 26
grid       ff_cold  allpass  -20%   0.94  6     1/8   32       168.1   17.0      2       -17 -21 24
grid       ff_cold  sampled  +20%   0.94  6     1/8   32       180.9   20.1      1       -17 -17 27
grid       ff_cold  sampled  -20%   0.94  6     1/8   32       183.6   17.1      2       -13 -20 26
grid       ff_cold  allpass  +20%   1.25  6     1/8   32       159.8   24.1      2       -15 -26 26
grid       ff_cold  allpass  -20%   1.25  6     1/8   32       171.5   16.9      2       -17 -20 24
grid       ff_cold  sampled  +20%   1.25  6     1/8   32       184.5   22.9      2       -16 -16 28
grid       ff_cold  sampled  -20%   1.25  6     1/8   32       183.5   17.1      3       -13 -20 26
grid       ff_cold  allpass  +20%   1.5   6     1/8   32       161.8   24.0      1       -14 -26 26
grid       ff_cold  allpass  -20%   1.5   6     1/8   32       173.3   16.4      2       -16 -20 24
grid       ff_cold  sampled  +20%   1.5   6     1/8   32       184.1   16.0      2       -16 -15 28
grid       ff_cold  sampled  -20%   1.5   6     1/8   32       183.4   17.0      2       -13 -20 26
grid       ff_cold  allpass  +20%   2     6     1/8   32       167.8   23.2      2       -14 -24 26
grid       ff_cold  allpass  -20%   2     6     1/8   32       173.7   16.7      2       -17 -19 24
grid       ff_cold  sampled  +20%   2     6     1/8   32       183.4   14.3      1       -15 -14 28
grid       ff_cold  sampled  -20%   2     6     1/8   32       182.8   16.9      2       -13 -20 25
grid       ff_cold  allpass  +25%   0.75  6     1/8   32       141.6   30.1      1       -15 -30 25
grid       ff_cold  allpass  -25%   0.75  6     1/8   32       160.9   17.5      2       -16 -23 23
grid       ff_cold  sampled  +25%   0.75  6     1/8   32       167.5   20.1      1       -18 -18 27
grid       ff_cold  sampled  -25%   0.75  6     1/8   32       172.9   17.0      3       -12 -23 24
grid       ff_cold  allpass  +25%   0.94  6     1/8   32       149.9   30.6      1       -14 -29 25
grid       ff_cold  allpass  -25%   0.94  6     1/8   32       166.9   17.0      2       -16 -22 23
grid       ff_cold  sampled  +25%   0.94  6     1/8   32       174.6   17.1      2       -17 -16 28
grid       ff_cold  sampled  -25%   0.94  6     1/8   32       176.9   17.1      2       -12 -22 25
grid       ff_cold  allpass  +25%   1.25  6     1/8   32       160.1   26.8      2       -13 -27 26
grid       ff_cold  allpass  -25%   1.25  6     1/8   32       170.1   16.9      2       -16 -21 24
grid       ff_cold  sampled  +25%   1.25  6     1/8   32       177.4   16.0      1       -16 -15 28
grid       ff_cold  sampled  -25%   1.25  6     1/8   32       175.2   17.5      2       -12 -23 24
grid       ff_cold  allpass  +25%   1.5   6     1/8   32       159.0   24.1      2       -15 -26 26
grid       ff_cold  allpass  -25%   1.5   6     1/8   32       169.9   16.9      2       -17 -20 24
grid       ff_cold  sampled  +25%   1.5   6     1/8   32       177.2   13.8      1       -15 -14 28
grid       ff_cold  sampled  -25%   1.5   6     1/8   32       175.2   17.0      2       -12 -23 24
grid       ff_cold  allpass  +25%   2     6     1/8   32       162.4   27.3      2       -13 -26 26
grid       ff_cold  allpass  -25%   2     6     1/8   32       170.3   16.3      1       -16 -20 23
grid       ff_cold  sampled  +25%   2     6     1/8   32       178.2   14.3      2       -16 -14 28
grid       ff_cold  sampled  -25%   2     6     1/8   32       172.9   17.5      2       -12 -24 24
grid       ff_cold  allpass  +30%   0.75  6     1/8   32       134.2   30.6      1       -17 -31 25
grid       ff_cold  allpass  -30%   0.75  6     1/8   32       159.9   17.5      2       -18 -22 23
grid       ff_cold  sampled  +30%   0.75  6     1/8   32       160.9   20.1      1       -18 -18 27
grid       ff_cold  sampled  -30%   0.75  6     1/8   32       162.0   20.0      3       -12 -26 23
grid       ff_cold  allpass  +30%   0.94  6     1/8   32       142.9   30.6      2       -17 -29 26
grid       ff_cold  allpass  -30%   0.94  6     1/8   32       162.3   17.3      2       -18 -21 23
grid       ff_cold  sampled  +30%   0.94  6     1/8   32       167.9   17.1      2       -17 -16 28
grid       ff_cold  sampled  -30%   0.94  6     1/8   32       169.2   17.5      2       -11 -25 23
grid       ff_cold  allpass  +30%   1.25  6     1/8   32       149.6   30.6      2       -16 -28 26
grid       ff_cold  allpass  -30%   1.25  6     1/8   32       165.6   16.9      2       -17 -20 23
grid       ff_cold  sampled  +30%   1.25  6     1/8   32       171.1   16.0      1       -16 -15 28
grid       ff_cold  sampled  -30%   1.25  6     1/8   32       164.3   20.1      3       -11 -27 23
grid       ff_cold  allpass  +30%   1.5   6     1/8   32       157.1   30.6      1       -14 -28 26
grid       ff_cold  allpass  -30%   1.5   6     1/8   32       165.0   17.1      2       -17 -21 23
grid       ff_cold  sampled  +30%   1.5   6     1/8   32       172.7   16.0      1       -16 -15 28
grid       ff_cold  sampled  -30%   1.5   6     1/8   32       161.0   20.0      2       -11 -28 22
grid       ff_cold  allpass  +30%   2     6     1/8   32       157.9   26.6      2       -14 -26 26
grid       ff_cold  allpass  -30%   2     6     1/8   32       167.0   17.0      2       -18 -20 23
grid       ff_cold  sampled  +30%   2     6     1/8   32       172.4   14.3      1       -16 -14 28
grid       ff_cold  sampled  -30%   2     6     1/8   32       157.0   21.2      2       -11 -30 22
grid       ff_hot   allpass  +10%   0.75  6     1/8   32       119.4   24.1      2       -16 -28 20
grid       ff_hot   allpass  -10%   0.75  6     1/8   32       125.2   20.3      3       -17 -24 19
grid       ff_hot   sampled  +10%   0.75  6     1/8   32       138.7   17.3      2       -17 -19 22
grid       ff_hot   sampled  -10%   0.75  6     1/8   32       143.0   14.1      3       -14 -19 21
grid       ff_hot   allpass  +10%   0.94  6     1/8   32       124.2   24.1      2       -15 -27 20
grid       ff_hot   allpass  -10%   0.94  6     1/8   32       132.1   17.1      2       -17 -22 19
grid       ff_hot   sampled  +10%   0.94  6     1/8   32       140.3   22.7      1       -18 -18 22
grid       ff_hot   sampled  -10%   0.94  6     1/8   32       148.7   13.9      2       -14 -18 21
grid       ff_hot   allpass  +10%   1.25  6     1/8   32       131.4   17.6      2       -14 -24 21
grid       ff_hot   allpass  -10%   1.25  6     1/8   32       135.1   16.9      2       -16 -21 20
grid       ff_hot   sampled  +10%   1.25  6     1/8   32       143.2   20.0      1       -17 -17 22
grid       ff_hot   sampled  -10%   1.25  6     1/8   32       151.8   13.8      2       -13 -17 21
grid       ff_hot   allpass  +10%   1.5   6     1/8   32       135.4   17.1      2       -15 -22 21
grid       ff_hot   allpass  -10%   1.5   6     1/8   32       138.3   16.7      2       -15 -21 19
grid       ff_hot   sampled  +10%   1.5   6     1/8   32       143.1   17.3      1       -17 -17 22
grid       ff_hot   sampled  -10%   1.5   6     1/8   32       153.2   14.1      2       -13 -17 22
grid       ff_hot   allpass  +10%   2     6     1/8   32       136.6   17.6      2       -14 -23 21
grid       ff_hot   allpass  -10%   2     6     1/8   32       137.5   16.8      2       -14 -22 20
grid       ff_hot   sampled  +10%   2     6     1/8   32       143.1   20.0      1       -17 -17 22
grid       ff_hot   sampled  -10%   2     6     1/8   32       153.2   14.2      2       -13 -17 22
grid       ff_hot   allpass  +15%   0.75  6     1/8   32       115.7   23.4      3       -17 -27 20
grid       ff_hot   allpass  -15%   0.75  6     1/8   32       126.4   17.5      2       -16 -24 19
grid       ff_hot   sampled  +15%   0.75  6     1/8   32       135.0   23.8      1       -19 -19 22
grid       ff_hot   sampled  -15%   0.75  6     1/8   32       143.4   16.7      2       -12 -21 20
grid       ff_hot   allpass  +15%   0.94  6     1/8   32       124.2   20.3      2       -16 -25 20
grid       ff_hot   allpass  -15%   0.94  6     1/8   32       129.2   17.1      3       -16 -23 19
grid       ff_hot   sampled  +15%   0.94  6     1/8   32       138.5   20.8      1       -18 -18 22
grid       ff_hot   sampled  -15%   0.94  6     1/8   32       145.0   14.7      1       -14 -20 21
grid       ff_hot   allpass  +15%   1.25  6     1/8   32       130.0   20.0      2       -15 -24 21
grid       ff_hot   allpass  -15%   1.25  6     1/8   32       134.6   16.9      2       -16 -22 19
grid       ff_hot   sampled  +15%   1.25  6     1/8   32       140.2   24.0      1       -18 -18 22
grid       ff_hot   sampled  -15%   1.25  6     1/8   32       148.4   13.9      1       -14 -18 21
grid       ff_hot   allpass  +15%   1.5   6     1/8   32       133.2   20.0      2       -14 -24 20
grid       ff_hot   allpass  -15%   1.5   6     1/8   32       136.0   17.1      2       -16 -21 19
grid       ff_hot   sampled  +15%   1.5   6     1/8   32       142.7   20.5      1       -18 -17 22
grid       ff_hot   sampled  -15%   1.5   6     1/8   32       148.4   14.0      1       -14 -18 21
grid       ff_hot   allpass  +15%   2     6     1/8   32       135.7   20.1      2       -13 -24 20
grid       ff_hot   allpass  -15%   2     6     1/8   32       136.9   16.7      2       -16 -21 19
grid       ff_hot   sampled  +15%   2     6     1/8   32       142.6   23.8      2       -18 -17 22
grid       ff_hot   sampled  -15%   2     6     1/8   32       147.1   14.3      2       -14 -19 21
grid       ff_hot   allpass  +20%   0.75  6     1/8   32       109.0   33.8      1       -17 -31 20
grid       ff_hot   allpass  -20%   0.75  6     1/8   32       127.1   17.6      2       -18 -23 18
grid       ff_hot   sampled  +20%   0.75  6     1/8   32       134.5   26.5      1       -19 -20 22
grid       ff_hot   sampled  -20%   0.75  6     1/8   32       143.9   15.8      2       -13 -21 20
grid       ff_hot   allpass  +20%   0.94  6     1/8   32       116.2   37.1      1       -15 -30 20
grid       ff_hot   allpass  -20%   0.94  6     1/8   32       130.3   17.1      2       -17 -22 19
grid       ff_hot   sampled  +20%   0.94  6     1/8   32       136.6   24.0      1       -18 -19 22
grid       ff_hot   sampled  -20%   0.94  6     1/8   32       143.9   16.9      2       -13 -21 20
grid       ff_hot   allpass  +20%   1.25  6     1/8   32       127.1   22.8      2       -14 -26 20
grid       ff_hot   allpass  -20%   1.25  6     1/8   32       132.4   16.9      2       -17 -21 19
grid       ff_hot   sampled  +20%   1.25  6     1/8   32       140.3   23.3      2       -18 -18 22
grid       ff_hot   sampled  -20%   1.25  6     1/8   32       147.1   14.7      2       -13 -20 21
grid       ff_hot   allpass  +20%   1.5   6     1/8   32       128.6   24.0      2       -13 -27 21
grid       ff_hot   allpass  -20%   1.5   6     1/8   32       132.8   17.1      3       -16 -22 19
grid       ff_hot   sampled  +20%   1.5   6     1/8   32       141.3   20.5      1       -18 -17 22
grid       ff_hot   sampled  -20%   1.5   6     1/8   32       147.1   14.7      2       -12 -20 21
grid       ff_hot   allpass  +20%   2     6     1/8   32       133.5   20.7      2       -14 -24 21
grid       ff_hot   allpass  -20%   2     6     1/8   32       135.1   16.9      2       -15 -22 19
grid       ff_hot   sampled  +20%   2     6     1/8   32       143.7   20.0      1       -17 -17 22
grid       ff_hot   sampled  -20%   2     6     1/8   32       147.1   14.7      1       -12 -20 20
grid       ff_hot   allpass  +25%   0.75  6     1/8   32       108.3   27.4      2       -15 -31 20
grid       ff_hot   allpass  -25%   0.75  6     1/8   32       126.3   17.6      2       -17 -24 18
grid       ff_hot   sampled  +25%   0.75  6     1/8   32       129.7   24.0      2       -19 -21 22
grid       ff_hot   sampled  -25%   0.75  6     1/8   32       138.0   17.0      2       -12 -24 19
grid       ff_hot   allpass  +25%   0.94  6     1/8   32       115.7   33.8      1       -15 -31 20
grid       ff_hot   allpass  -25%   0.94  6     1/8   32       129.5   17.1      2       -17 -23 18
grid       ff_hot   sampled  +25%   0.94  6     1/8   32       137.3   18.4      1       -17 -17 22
grid       ff_hot   sampled  -25%   0.94  6     1/8   32       137.7   19.5      2       -12 -24 19
grid       ff_hot   allpass  +25%   1.25  6     1/8   32       123.5   24.1      2       -14 -28 21
grid       ff_hot   allpass  -25%   1.25  6     1/8   32       132.3   17.0      2       -16 -22 18
grid       ff_hot   sampled  +25%   1.25  6     1/8   32       142.7   18.4      1       -17 -17 22
grid       ff_hot   sampled  -25%   1.25  6     1/8   32       140.9   17.1      2       -12 -23 20
grid       ff_hot   allpass  +25%   1.5   6     1/8   32       124.5   24.1      2       -15 -27 21
grid       ff_hot   allpass  -25%   1.5   6     1/8   32       132.2   16.8      2       -17 -21 18
grid       ff_hot   sampled  +25%   1.5   6     1/8   32       143.6   16.8      1       -17 -16 22
grid       ff_hot   sampled  -25%   1.5   6     1/8   32       140.5   17.0      2       -12 -23 20
grid       ff_hot   allpass  +25%   2     6     1/8   32       127.5   24.1      2       -14 -27 21
grid       ff_hot   allpass  -25%   2     6     1/8   32       132.6   17.0      2       -17 -22 18
grid       ff_hot   sampled  +25%   2     6     1/8   32       144.8   16.9      2       -17 -16 22
grid       ff_hot   sampled  -25%   2     6     1/8   32       140.2   16.7      3       -12 -23 19
grid       ff_hot   allpass  +30%   0.75  6     1/8   32       103.2   27.3      2       -17 -31 20
grid       ff_hot   allpass  -30%   0.75  6     1/8   32       124.7   17.4      2       -18 -23 18
grid       ff_hot   sampled  +30%   0.75  6     1/8   32       127.4   20.8      1       -18 -20 22
grid       ff_hot   sampled  -30%   0.75  6     1/8   32       131.3   20.0      3       -12 -27 18
grid       ff_hot   allpass  +30%   0.94  6     1/8   32       110.8   30.6      1       -17 -31 20
grid       ff_hot   allpass  -30%   0.94  6     1/8   32       125.2   19.7      3       -19 -23 18
grid       ff_hot   sampled  +30%   0.94  6     1/8   32       131.1   20.8      1       -18 -17 22
grid       ff_hot   sampled  -30%   0.94  6     1/8   32       131.4   20.0      2       -12 -27 18
grid       ff_hot   allpass  +30%   1.25  6     1/8   32       115.7   27.4      2       -17 -29 21
grid       ff_hot   allpass  -30%   1.25  6     1/8   32       130.2   17.0      2       -18 -21 18
grid       ff_hot   sampled  +30%   1.25  6     1/8   32       137.4   19.3      2       -18 -17 22
grid       ff_hot   sampled  -30%   1.25  6     1/8   32       131.8   17.6      2       -12 -26 18
grid       ff_hot   allpass  +30%   1.5   6     1/8   32       121.5   30.1      2       -14 -29 21
grid       ff_hot   allpass  -30%   1.5   6     1/8   32       130.2   17.0      2       -17 -22 18
grid       ff_hot   sampled  +30%   1.5   6     1/8   32       138.1   17.5      1       -17 -16 22
grid       ff_hot   sampled  -30%   1.5   6     1/8   32       133.2   17.1      2       -12 -26 18
grid       ff_hot   allpass  +30%   2     6     1/8   32       125.7   26.8      1       -13 -28 21
grid       ff_hot   allpass  -30%   2     6     1/8   32       130.8   16.9      2       -17 -22 18
grid       ff_hot   sampled  +30%   2     6     1/8   32       139.6   20.0      1       -18 -16 22
grid       ff_hot   sampled  -30%   2     6     1/8   32       130.4   20.0      2       -11 -28 18
=========  =======  =======  =====  ====  ====  ====  =======  ======  ========  ======  ===========
