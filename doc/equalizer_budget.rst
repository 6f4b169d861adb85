Equalizer budgets from the model
================================

This page is written by ``make study`` (``python3 -m model.study``) and is not edited by hand.
Every figure comes from the adaptive equalizer model at commit 5b9b673, with each corner's tap
parameters taken from block runs on the extracted leaf cells, loaded by the equalizer's output
node (155 fF a side beside the mirror's own drains), and each corner's weight at full
code taken from a block run of the extracted weight DAC. Each run adapts from reset over
200000 bits of PRBS7 through 350 m of OM1 and judges the vertical eye at the slicers' phase
over the last 10000 bits. The aim is 110 mV at every corner, which leaves 10 mV above the
specification's 100 mV for the circuits that the model does not hold yet.

Three held sections step on the same clock edge, so the pre, main and post taps hold the data
after one, two and three sections. Each section scales its input by its gain, and its held
steps settle through one pole. The all-pass form keeps the pre tap on the data itself and
delays the main and post taps through one and two sections with the same gain and pole, at
either edge of a delay tolerance of 15% of a UI.

Chosen budgets
--------------

===========================  ================================
Budget                       Value
===========================  ================================
Section form                 held, three sections on one edge
Section gain                 at least 0.85
Held step settled to 1%      within 700 ps of the edge
Weight DAC                   6 bits, codes -31 to +31
dLev DAC                     6 bits of 4 mV, start code 0
Accumulator fraction (mu)    3 bits, mu = 1/8 LSB a step
Update divider               32, one update every 25.6 ns
DAC settling to half an LSB  within 25.6 ns
===========================  ================================

At the edge of these budgets the worst adapted eye over the five corners is 120.6 mV (at least the 110 mV aim).
The section's gain and settling budgets are the grid point nearest the first-cut hold section's
figures at tt (the hold bench's gain and 1% settling, the next section's kick included) at which
the aim still holds at every corner.

=======  =================  ======  ===================
Corner   DAC full scale mV  Eye mV  Pre post dLev codes
=======  =================  ======  ===================
tt       352.0              139.7   -12 -23 20
ss_hot   362.6              120.6   -12 -26 17
ss_cold  356.0              122.1   -11 -22 17
ff_cold  338.2              157.3   -12 -20 22
ff_hot   408.8              152.5   -12 -22 21
=======  =================  ======  ===================

With the same gain and pole the all-pass form gives 105.0 mV at the edge of its delay
tolerance, and over the whole grid its worst eye is 95.6 mV against 107.4 mV
for held sections. The held form is chosen because its delay is one clock period at every corner,
where a continuous delay would follow gm/C over the corners and need a tuning loop.
At 700 ps the held form keeps the aim down to a section gain of 0.85.

The dither of the codes at convergence costs 1.2 mV of eye with a 6-bit DAC, against 3.0 mV
with 5 bits and -0.1 mV with 8. With mu = 1/8 LSB and one update in 32 bits the codes
settle within 17.1 us of reset at every corner and dither by 2 LSB peak to peak, where a whole-LSB step dithers by 10.

Section gain against settling, held form
----------------------------------------

Worst adapted eye in mV over the five corners.

====  ======  ======  ======  ======  ======  ======
Gain  200 ps  300 ps  400 ps  500 ps  600 ps  700 ps
====  ======  ======  ======  ======  ======  ======
0.80  118.2   116.6   114.7   110.8   109.5   107.4
0.85  133.1   132.3   130.2   126.7   124.5   120.6
0.90  150.3   148.1   146.2   141.8   138.0   135.3
0.95  169.4   164.6   163.3   161.4   156.2   151.0
1.00  185.1   182.3   179.6   175.3   173.3   167.6
====  ======  ======  ======  ======  ======  ======

Section gain against settling, allpass form
-------------------------------------------

Worst adapted eye in mV over the five corners and both edges of the delay tolerance.

====  ======  ======  ======  ======  ======  ======
Gain  200 ps  300 ps  400 ps  500 ps  600 ps  700 ps
====  ======  ======  ======  ======  ======  ======
0.80  122.2   118.2   110.8   108.5   102.0   95.6
0.85  130.8   128.2   123.5   116.5   112.6   105.0
0.90  135.6   132.5   129.7   125.5   119.5   113.6
0.95  143.9   138.0   132.0   129.0   125.9   120.7
1.00  151.6   145.3   140.4   132.0   128.2   124.8
====  ======  ======  ======  ======  ======  ======

Delay error, all-pass sections at 2 GHz
---------------------------------------

Adapted eye in mV, unit section gain.

=====  =====  ======  =======  =======  ======
Error  tt     ss_hot  ss_cold  ff_cold  ff_hot
=====  =====  ======  =======  =======  ======
-30%   169.6  145.1   147.3    192.9    184.0
-20%   178.0  153.0   153.9    200.0    192.9
-10%   183.2  155.9   153.2    204.9    196.5
+0%    182.2  155.2   157.5    204.2    198.2
+10%   180.6  151.5   152.8    201.2    194.3
+20%   169.9  148.8   149.3    193.6    186.2
+30%   168.0  140.3   144.7    180.5    180.6
=====  =====  ======  =======  =======  ======

DAC bits, held sections at the edge of their budget
---------------------------------------------------

Adapted eye in mV, then the peak-to-peak dither of the pre and post codes over the judged bits in LSB,
and the eye lost to it against the codes held at their medians.

====  ======  ==========  ===========  ===========  ==========  ======  =======
Bits  tt eye  ss_hot eye  ss_cold eye  ff_cold eye  ff_hot eye  dither  loss mV
====  ======  ==========  ===========  ===========  ==========  ======  =======
5     137.6   119.7       119.3        154.0        150.5       2       3.0
6     139.7   120.6       122.1        157.3        152.5       2       1.2
7     140.8   122.3       122.7        158.7        153.6       3       1.0
8     141.5   122.3       123.0        158.9        153.5       3       -0.1
====  ======  ==========  ===========  ===========  ==========  ======  =======

mu and the update divider, held sections at the edge of their budget
--------------------------------------------------------------------

Worst adapted eye over the corners in mV, the longest convergence from reset in us (until every code
first comes within two codes of its median over the judged bits), and the largest dither in LSB.

========  =======  ======  ============  ======
mu (LSB)  Divider  Eye mV  Converged us  Dither
========  =======  ======  ============  ======
1/1       8        109.1   1.4           12
1/1       16       112.3   2.6           10
1/1       32       110.2   6.2           10
1/1       64       109.4   10.0          9
1/2       8        114.5   1.6           8
1/2       16       117.4   3.3           7
1/2       32       117.8   6.7           7
1/2       64       116.8   12.7          6
1/4       8        117.6   2.2           4
1/4       16       120.0   4.8           4
1/4       32       119.1   10.2          4
1/4       64       119.7   19.1          3
1/8       8        120.9   3.8           3
1/8       16       119.0   8.0           2
1/8       32       120.6   17.1          2
1/8       64       121.0   31.6          1
1/16      8        120.9   7.0           2
1/16      16       120.3   14.6          1
1/16      32       121.6   30.6          1
1/16      64       121.0   57.6          1
========  =======  ======  ============  ======

Every run
---------

Each run of the study with its settings, its adapted eye, its convergence time from reset and the
peak-to-peak dither of the pre and post codes over the judged bits.

=====  =======  =======  =====  ====  =========  ====  ====  =======  ======  ========  ======  ===========
Sweep  Corner   Form     Error  Gain  Settle ps  Bits  mu    Divider  Eye mV  Conv. us  Dither  Codes
=====  =======  =======  =====  ====  =========  ====  ====  =======  ======  ========  ======  ===========
grid   tt       held     +0%    0.80  200        6     1/8   32       137.6   12.9      2       -10 -17 19
grid   tt       allpass  +15%   0.80  200        6     1/8   32       144.1   23.4      2       -11 -29 22
grid   tt       allpass  -15%   0.80  200        6     1/8   32       144.7   17.5      2       -14 -25 20
grid   tt       held     +0%    0.80  300        6     1/8   32       132.8   16.7      2       -11 -19 19
grid   tt       allpass  +15%   0.80  300        6     1/8   32       139.5   20.8      2       -12 -29 22
grid   tt       allpass  -15%   0.80  300        6     1/8   32       143.4   17.6      2       -13 -27 20
grid   tt       held     +0%    0.80  400        6     1/8   32       132.5   14.3      2       -11 -19 18
grid   tt       allpass  +15%   0.80  400        6     1/8   32       136.5   22.8      2       -13 -30 22
grid   tt       allpass  -15%   0.80  400        6     1/8   32       141.0   20.3      2       -13 -28 20
grid   tt       held     +0%    0.80  500        6     1/8   32       131.6   14.3      2       -11 -20 18
grid   tt       allpass  +15%   0.80  500        6     1/8   32       132.1   23.6      2       -14 -31 21
grid   tt       allpass  -15%   0.80  500        6     1/8   32       138.0   20.3      2       -13 -28 20
grid   tt       held     +0%    0.80  600        6     1/8   32       127.4   16.7      2       -12 -22 18
grid   tt       allpass  +15%   0.80  600        6     1/8   32       122.5   20.8      1       -13 -31 21
grid   tt       allpass  -15%   0.80  600        6     1/8   32       133.8   20.8      2       -14 -29 20
grid   tt       held     +0%    0.80  700        6     1/8   32       123.4   16.7      2       -11 -24 17
grid   tt       allpass  +15%   0.80  700        6     1/8   32       113.8   22.7      2       -15 -31 21
grid   tt       allpass  -15%   0.80  700        6     1/8   32       131.9   20.8      2       -13 -31 20
grid   tt       held     +0%    0.85  200        6     1/8   32       155.6   13.8      2       -11 -17 21
grid   tt       allpass  +15%   0.85  200        6     1/8   32       150.5   23.4      2       -12 -28 23
grid   tt       allpass  -15%   0.85  200        6     1/8   32       153.2   17.5      2       -14 -24 21
grid   tt       held     +0%    0.85  300        6     1/8   32       153.1   13.2      2       -11 -17 21
grid   tt       allpass  +15%   0.85  300        6     1/8   32       149.5   23.4      3       -12 -28 23
grid   tt       allpass  -15%   0.85  300        6     1/8   32       152.5   17.6      3       -13 -26 21
grid   tt       held     +0%    0.85  400        6     1/8   32       148.9   13.8      2       -12 -18 21
grid   tt       allpass  +15%   0.85  400        6     1/8   32       145.4   23.3      2       -13 -28 23
grid   tt       allpass  -15%   0.85  400        6     1/8   32       150.7   17.6      2       -14 -26 21
grid   tt       held     +0%    0.85  500        6     1/8   32       146.9   14.2      3       -12 -19 20
grid   tt       allpass  +15%   0.85  500        6     1/8   32       139.9   23.5      2       -14 -29 23
grid   tt       allpass  -15%   0.85  500        6     1/8   32       148.1   17.6      2       -14 -26 21
grid   tt       held     +0%    0.85  600        6     1/8   32       146.2   14.1      2       -12 -20 20
grid   tt       allpass  +15%   0.85  600        6     1/8   32       133.1   23.4      1       -13 -31 22
grid   tt       allpass  -15%   0.85  600        6     1/8   32       142.4   20.3      2       -15 -27 21
grid   tt       held     +0%    0.85  700        6     1/8   32       139.7   16.9      2       -12 -23 20
grid   tt       allpass  +15%   0.85  700        6     1/8   32       126.5   23.2      1       -15 -31 22
grid   tt       allpass  -15%   0.85  700        6     1/8   32       141.1   20.7      2       -13 -29 21
grid   tt       held     +0%    0.90  200        6     1/8   32       171.3   13.5      2       -12 -16 24
grid   tt       allpass  +15%   0.90  200        6     1/8   32       161.7   20.3      2       -12 -26 24
grid   tt       allpass  -15%   0.90  200        6     1/8   32       161.6   17.5      2       -15 -23 23
grid   tt       held     +0%    0.90  300        6     1/8   32       169.3   13.8      2       -12 -17 23
grid   tt       allpass  +15%   0.90  300        6     1/8   32       156.3   23.2      2       -13 -27 24
grid   tt       allpass  -15%   0.90  300        6     1/8   32       159.9   20.0      2       -14 -25 23
grid   tt       held     +0%    0.90  400        6     1/8   32       168.2   13.8      2       -12 -17 23
grid   tt       allpass  +15%   0.90  400        6     1/8   32       150.0   24.0      2       -14 -28 24
grid   tt       allpass  -15%   0.90  400        6     1/8   32       159.8   17.0      2       -14 -24 23
grid   tt       held     +0%    0.90  500        6     1/8   32       166.8   13.8      1       -13 -17 23
grid   tt       allpass  +15%   0.90  500        6     1/8   32       147.1   24.0      2       -15 -28 24
grid   tt       allpass  -15%   0.90  500        6     1/8   32       157.1   17.6      2       -15 -25 23
grid   tt       held     +0%    0.90  600        6     1/8   32       161.1   16.7      2       -12 -20 22
grid   tt       allpass  +15%   0.90  600        6     1/8   32       141.3   26.6      1       -14 -31 23
grid   tt       allpass  -15%   0.90  600        6     1/8   32       152.3   20.0      2       -15 -26 22
grid   tt       held     +0%    0.90  700        6     1/8   32       159.2   14.1      2       -13 -20 22
grid   tt       allpass  +15%   0.90  700        6     1/8   32       135.3   24.0      2       -15 -31 23
grid   tt       allpass  -15%   0.90  700        6     1/8   32       148.7   20.3      2       -14 -28 22
grid   tt       held     +0%    0.95  200        6     1/8   32       193.9   13.6      2       -12 -15 27
grid   tt       allpass  +15%   0.95  200        6     1/8   32       171.0   17.5      2       -13 -24 26
grid   tt       allpass  -15%   0.95  200        6     1/8   32       171.0   16.8      2       -16 -21 24
grid   tt       held     +0%    0.95  300        6     1/8   32       190.8   13.6      2       -13 -15 26
grid   tt       allpass  +15%   0.95  300        6     1/8   32       165.9   20.7      2       -14 -25 26
grid   tt       allpass  -15%   0.95  300        6     1/8   32       168.0   19.7      3       -15 -24 24
grid   tt       held     +0%    0.95  400        6     1/8   32       186.9   13.8      2       -13 -16 26
grid   tt       allpass  +15%   0.95  400        6     1/8   32       158.1   24.0      2       -15 -27 25
grid   tt       allpass  -15%   0.95  400        6     1/8   32       167.7   17.1      2       -15 -23 24
grid   tt       held     +0%    0.95  500        6     1/8   32       184.6   13.8      2       -13 -17 25
grid   tt       allpass  +15%   0.95  500        6     1/8   32       152.8   23.4      2       -16 -27 25
grid   tt       allpass  -15%   0.95  500        6     1/8   32       163.4   17.6      2       -16 -24 24
grid   tt       held     +0%    0.95  600        6     1/8   32       180.8   15.6      2       -14 -18 25
grid   tt       allpass  +15%   0.95  600        6     1/8   32       147.8   27.4      1       -15 -30 24
grid   tt       allpass  -15%   0.95  600        6     1/8   32       162.6   17.6      2       -16 -24 23
grid   tt       held     +0%    0.95  700        6     1/8   32       177.1   14.7      2       -13 -20 24
grid   tt       allpass  +15%   0.95  700        6     1/8   32       141.7   27.2      1       -16 -31 24
grid   tt       allpass  -15%   0.95  700        6     1/8   32       156.9   20.3      2       -15 -27 23
grid   tt       held     +0%    1.00  200        6     1/8   32       214.4   13.8      2       -13 -14 29
grid   tt       allpass  +15%   1.00  200        6     1/8   32       178.4   20.7      2       -14 -24 27
grid   tt       allpass  -15%   1.00  200        6     1/8   32       181.7   16.9      2       -17 -20 25
grid   tt       held     +0%    1.00  300        6     1/8   32       210.8   14.1      1       -14 -14 29
grid   tt       allpass  +15%   1.00  300        6     1/8   32       175.7   20.7      2       -14 -24 27
grid   tt       allpass  -15%   1.00  300        6     1/8   32       179.6   17.0      2       -15 -22 25
grid   tt       held     +0%    1.00  400        6     1/8   32       205.8   13.8      3       -13 -15 28
grid   tt       allpass  +15%   1.00  400        6     1/8   32       171.3   20.7      2       -15 -24 26
grid   tt       allpass  -15%   1.00  400        6     1/8   32       173.4   17.5      2       -16 -23 25
grid   tt       held     +0%    1.00  500        6     1/8   32       206.3   14.1      1       -14 -16 28
grid   tt       allpass  +15%   1.00  500        6     1/8   32       160.9   23.5      2       -16 -26 26
grid   tt       allpass  -15%   1.00  500        6     1/8   32       173.1   20.0      2       -17 -23 25
grid   tt       held     +0%    1.00  600        6     1/8   32       201.6   16.7      1       -14 -18 28
grid   tt       allpass  +15%   1.00  600        6     1/8   32       154.9   27.4      2       -16 -29 26
grid   tt       allpass  -15%   1.00  600        6     1/8   32       169.5   17.6      2       -17 -23 25
grid   tt       held     +0%    1.00  700        6     1/8   32       195.5   16.0      2       -14 -19 27
grid   tt       allpass  +15%   1.00  700        6     1/8   32       147.8   27.4      1       -17 -30 25
grid   tt       allpass  -15%   1.00  700        6     1/8   32       163.0   20.3      2       -16 -26 24
grid   ss_hot   held     +0%    0.80  200        6     1/8   32       119.9   13.9      1       -11 -20 17
grid   ss_hot   allpass  +15%   0.80  200        6     1/8   32       122.2   23.4      2       -13 -30 19
grid   ss_hot   allpass  -15%   0.80  200        6     1/8   32       124.6   20.0      2       -14 -28 18
grid   ss_hot   held     +0%    0.80  300        6     1/8   32       116.6   16.3      2       -11 -21 16
grid   ss_hot   allpass  +15%   0.80  300        6     1/8   32       118.2   23.4      1       -13 -31 19
grid   ss_hot   allpass  -15%   0.80  300        6     1/8   32       122.8   20.0      2       -14 -28 17
grid   ss_hot   held     +0%    0.80  400        6     1/8   32       117.0   14.3      2       -11 -21 16
grid   ss_hot   allpass  +15%   0.80  400        6     1/8   32       110.8   22.8      2       -14 -31 19
grid   ss_hot   allpass  -15%   0.80  400        6     1/8   32       120.5   20.8      2       -14 -29 17
grid   ss_hot   held     +0%    0.80  500        6     1/8   32       114.1   16.3      2       -11 -23 16
grid   ss_hot   allpass  +15%   0.80  500        6     1/8   32       108.5   20.3      1       -14 -31 19
grid   ss_hot   allpass  -15%   0.80  500        6     1/8   32       119.6   20.1      2       -13 -30 18
grid   ss_hot   held     +0%    0.80  600        6     1/8   32       109.5   17.0      2       -11 -26 16
grid   ss_hot   allpass  +15%   0.80  600        6     1/8   32       102.0   23.6      2       -16 -31 18
grid   ss_hot   allpass  -15%   0.80  600        6     1/8   32       116.7   20.8      3       -14 -31 17
grid   ss_hot   held     +0%    0.80  700        6     1/8   32       107.4   16.9      2       -11 -27 15
grid   ss_hot   allpass  +15%   0.80  700        6     1/8   32       95.6    23.6      2       -17 -31 19
grid   ss_hot   allpass  -15%   0.80  700        6     1/8   32       112.5   20.8      2       -15 -31 17
grid   ss_hot   held     +0%    0.85  200        6     1/8   32       135.8   13.5      2       -11 -18 19
grid   ss_hot   allpass  +15%   0.85  200        6     1/8   32       130.8   20.3      3       -14 -28 20
grid   ss_hot   allpass  -15%   0.85  200        6     1/8   32       131.2   19.5      2       -14 -27 19
grid   ss_hot   held     +0%    0.85  300        6     1/8   32       132.3   16.7      1       -11 -20 19
grid   ss_hot   allpass  +15%   0.85  300        6     1/8   32       128.2   24.0      1       -12 -31 20
grid   ss_hot   allpass  -15%   0.85  300        6     1/8   32       130.0   20.0      2       -15 -27 19
grid   ss_hot   held     +0%    0.85  400        6     1/8   32       131.8   14.3      2       -11 -20 18
grid   ss_hot   allpass  +15%   0.85  400        6     1/8   32       123.5   24.0      1       -13 -31 20
grid   ss_hot   allpass  -15%   0.85  400        6     1/8   32       128.2   20.0      2       -15 -27 19
grid   ss_hot   held     +0%    0.85  500        6     1/8   32       127.1   16.7      3       -12 -22 18
grid   ss_hot   allpass  +15%   0.85  500        6     1/8   32       116.5   24.0      2       -15 -31 20
grid   ss_hot   allpass  -15%   0.85  500        6     1/8   32       127.5   20.3      2       -14 -29 19
grid   ss_hot   held     +0%    0.85  600        6     1/8   32       124.5   16.7      2       -12 -24 18
grid   ss_hot   allpass  +15%   0.85  600        6     1/8   32       112.6   23.2      1       -16 -31 20
grid   ss_hot   allpass  -15%   0.85  600        6     1/8   32       124.6   20.1      2       -15 -29 18
grid   ss_hot   held     +0%    0.85  700        6     1/8   32       120.6   17.1      2       -12 -26 17
grid   ss_hot   allpass  +15%   0.85  700        6     1/8   32       105.0   22.9      1       -17 -31 19
grid   ss_hot   allpass  -15%   0.85  700        6     1/8   32       120.1   23.4      2       -16 -31 18
grid   ss_hot   held     +0%    0.90  200        6     1/8   32       154.3   12.9      2       -11 -17 21
grid   ss_hot   allpass  +15%   0.90  200        6     1/8   32       139.2   20.0      3       -14 -26 21
grid   ss_hot   allpass  -15%   0.90  200        6     1/8   32       139.9   17.4      2       -15 -25 20
grid   ss_hot   held     +0%    0.90  300        6     1/8   32       148.1   14.3      2       -12 -19 21
grid   ss_hot   allpass  +15%   0.90  300        6     1/8   32       132.5   27.3      1       -14 -31 21
grid   ss_hot   allpass  -15%   0.90  300        6     1/8   32       139.2   17.5      1       -16 -25 20
grid   ss_hot   held     +0%    0.90  400        6     1/8   32       146.2   14.3      2       -12 -20 20
grid   ss_hot   allpass  +15%   0.90  400        6     1/8   32       129.7   26.8      1       -14 -31 21
grid   ss_hot   allpass  -15%   0.90  400        6     1/8   32       136.4   20.1      2       -16 -26 20
grid   ss_hot   held     +0%    0.90  500        6     1/8   32       144.6   14.1      2       -12 -20 20
grid   ss_hot   allpass  +15%   0.90  500        6     1/8   32       125.5   27.2      1       -15 -31 21
grid   ss_hot   allpass  -15%   0.90  500        6     1/8   32       134.1   20.3      2       -15 -28 20
grid   ss_hot   held     +0%    0.90  600        6     1/8   32       139.2   16.3      2       -12 -22 20
grid   ss_hot   allpass  +15%   0.90  600        6     1/8   32       119.5   24.1      1       -17 -31 21
grid   ss_hot   allpass  -15%   0.90  600        6     1/8   32       131.6   20.3      2       -15 -28 20
grid   ss_hot   held     +0%    0.90  700        6     1/8   32       135.3   16.0      2       -13 -24 19
grid   ss_hot   allpass  +15%   0.90  700        6     1/8   32       113.7   24.0      1       -18 -31 21
grid   ss_hot   allpass  -15%   0.90  700        6     1/8   32       125.2   20.8      3       -16 -29 19
grid   ss_hot   held     +0%    0.95  200        6     1/8   32       171.1   13.8      2       -12 -17 24
grid   ss_hot   allpass  +15%   0.95  200        6     1/8   32       147.3   20.0      2       -15 -25 22
grid   ss_hot   allpass  -15%   0.95  200        6     1/8   32       146.9   17.4      2       -16 -24 21
grid   ss_hot   held     +0%    0.95  300        6     1/8   32       166.6   13.8      2       -13 -17 23
grid   ss_hot   allpass  +15%   0.95  300        6     1/8   32       138.0   24.1      2       -14 -29 23
grid   ss_hot   allpass  -15%   0.95  300        6     1/8   32       146.3   17.4      2       -17 -24 21
grid   ss_hot   held     +0%    0.95  400        6     1/8   32       163.3   16.3      2       -13 -19 23
grid   ss_hot   allpass  +15%   0.95  400        6     1/8   32       132.0   33.8      1       -15 -31 22
grid   ss_hot   allpass  -15%   0.95  400        6     1/8   32       143.3   17.5      2       -17 -24 21
grid   ss_hot   held     +0%    0.95  500        6     1/8   32       161.7   13.8      2       -13 -19 22
grid   ss_hot   allpass  +15%   0.95  500        6     1/8   32       129.0   27.4      2       -17 -31 22
grid   ss_hot   allpass  -15%   0.95  500        6     1/8   32       141.9   20.0      2       -15 -26 21
grid   ss_hot   held     +0%    0.95  600        6     1/8   32       156.2   16.4      2       -13 -21 22
grid   ss_hot   allpass  +15%   0.95  600        6     1/8   32       125.9   27.2      1       -17 -31 22
grid   ss_hot   allpass  -15%   0.95  600        6     1/8   32       138.6   20.3      2       -16 -27 20
grid   ss_hot   held     +0%    0.95  700        6     1/8   32       151.7   16.3      2       -13 -23 21
grid   ss_hot   allpass  +15%   0.95  700        6     1/8   32       120.8   26.6      1       -18 -31 21
grid   ss_hot   allpass  -15%   0.95  700        6     1/8   32       132.5   20.8      2       -17 -28 20
grid   ss_hot   held     +0%    1.00  200        6     1/8   32       190.2   13.9      1       -13 -15 26
grid   ss_hot   allpass  +15%   1.00  200        6     1/8   32       151.6   20.8      2       -16 -25 24
grid   ss_hot   allpass  -15%   1.00  200        6     1/8   32       153.8   17.1      2       -17 -23 22
grid   ss_hot   held     +0%    1.00  300        6     1/8   32       184.6   13.8      2       -13 -17 26
grid   ss_hot   allpass  +15%   1.00  300        6     1/8   32       145.3   30.6      1       -14 -29 23
grid   ss_hot   allpass  -15%   1.00  300        6     1/8   32       153.1   17.4      2       -17 -23 22
grid   ss_hot   held     +0%    1.00  400        6     1/8   32       182.2   13.8      2       -13 -17 25
grid   ss_hot   allpass  +15%   1.00  400        6     1/8   32       140.4   24.0      2       -16 -28 23
grid   ss_hot   allpass  -15%   1.00  400        6     1/8   32       150.9   17.4      2       -18 -23 22
grid   ss_hot   held     +0%    1.00  500        6     1/8   32       175.3   14.7      2       -14 -19 25
grid   ss_hot   allpass  +15%   1.00  500        6     1/8   32       132.0   30.6      2       -18 -30 23
grid   ss_hot   allpass  -15%   1.00  500        6     1/8   32       149.6   17.5      2       -18 -23 22
grid   ss_hot   held     +0%    1.00  600        6     1/8   32       173.9   15.8      2       -14 -20 24
grid   ss_hot   allpass  +15%   1.00  600        6     1/8   32       128.2   27.4      2       -19 -30 23
grid   ss_hot   allpass  -15%   1.00  600        6     1/8   32       145.3   20.3      2       -17 -26 22
grid   ss_hot   held     +0%    1.00  700        6     1/8   32       167.8   16.9      2       -14 -22 23
grid   ss_hot   allpass  +15%   1.00  700        6     1/8   32       124.8   29.9      2       -20 -31 23
grid   ss_hot   allpass  -15%   1.00  700        6     1/8   32       141.8   20.3      2       -18 -26 21
grid   ss_cold  held     +0%    0.80  200        6     1/8   32       118.2   13.6      2       -10 -18 16
grid   ss_cold  allpass  +15%   0.80  200        6     1/8   32       123.6   20.8      2       -10 -30 19
grid   ss_cold  allpass  -15%   0.80  200        6     1/8   32       124.1   20.0      2       -13 -27 17
grid   ss_cold  held     +0%    0.80  300        6     1/8   32       117.4   13.2      2       -10 -18 16
grid   ss_cold  allpass  +15%   0.80  300        6     1/8   32       120.2   24.0      2       -11 -31 19
grid   ss_cold  allpass  -15%   0.80  300        6     1/8   32       122.8   20.0      2       -13 -27 17
grid   ss_cold  held     +0%    0.80  400        6     1/8   32       114.7   13.8      2       -11 -19 16
grid   ss_cold  allpass  +15%   0.80  400        6     1/8   32       117.2   23.2      2       -12 -31 19
grid   ss_cold  allpass  -15%   0.80  400        6     1/8   32       121.0   20.1      2       -14 -27 17
grid   ss_cold  held     +0%    0.80  500        6     1/8   32       110.8   16.3      2       -11 -21 16
grid   ss_cold  allpass  +15%   0.80  500        6     1/8   32       112.4   22.8      1       -13 -31 19
grid   ss_cold  allpass  -15%   0.80  500        6     1/8   32       119.0   20.3      2       -13 -30 17
grid   ss_cold  held     +0%    0.80  600        6     1/8   32       109.5   16.9      2       -11 -22 15
grid   ss_cold  allpass  +15%   0.80  600        6     1/8   32       107.1   23.2      1       -14 -31 18
grid   ss_cold  allpass  -15%   0.80  600        6     1/8   32       115.3   23.4      2       -13 -31 17
grid   ss_cold  held     +0%    0.80  700        6     1/8   32       108.3   16.4      2       -11 -24 15
grid   ss_cold  allpass  +15%   0.80  700        6     1/8   32       97.2    20.6      1       -14 -31 18
grid   ss_cold  allpass  -15%   0.80  700        6     1/8   32       112.6   23.2      2       -14 -31 17
grid   ss_cold  held     +0%    0.85  200        6     1/8   32       133.1   13.0      2       -11 -17 18
grid   ss_cold  allpass  +15%   0.85  200        6     1/8   32       131.7   24.0      2       -11 -29 20
grid   ss_cold  allpass  -15%   0.85  200        6     1/8   32       132.6   17.0      2       -14 -25 18
grid   ss_cold  held     +0%    0.85  300        6     1/8   32       133.3   12.9      2       -11 -17 18
grid   ss_cold  allpass  +15%   0.85  300        6     1/8   32       128.6   23.4      2       -11 -29 20
grid   ss_cold  allpass  -15%   0.85  300        6     1/8   32       131.8   17.0      2       -14 -25 18
grid   ss_cold  held     +0%    0.85  400        6     1/8   32       130.2   13.5      2       -11 -18 18
grid   ss_cold  allpass  +15%   0.85  400        6     1/8   32       124.1   24.0      2       -12 -30 20
grid   ss_cold  allpass  -15%   0.85  400        6     1/8   32       128.3   20.1      2       -14 -26 18
grid   ss_cold  held     +0%    0.85  500        6     1/8   32       126.7   14.3      2       -12 -20 18
grid   ss_cold  allpass  +15%   0.85  500        6     1/8   32       120.1   23.5      2       -13 -30 19
grid   ss_cold  allpass  -15%   0.85  500        6     1/8   32       126.1   20.0      2       -14 -28 18
grid   ss_cold  held     +0%    0.85  600        6     1/8   32       125.0   16.7      2       -11 -21 17
grid   ss_cold  allpass  +15%   0.85  600        6     1/8   32       114.7   23.6      1       -14 -31 19
grid   ss_cold  allpass  -15%   0.85  600        6     1/8   32       123.6   20.8      2       -14 -29 18
grid   ss_cold  held     +0%    0.85  700        6     1/8   32       122.1   14.3      1       -11 -22 17
grid   ss_cold  allpass  +15%   0.85  700        6     1/8   32       107.1   20.8      1       -13 -31 19
grid   ss_cold  allpass  -15%   0.85  700        6     1/8   32       119.0   24.0      2       -15 -30 18
grid   ss_cold  held     +0%    0.90  200        6     1/8   32       150.3   13.2      1       -12 -16 21
grid   ss_cold  allpass  +15%   0.90  200        6     1/8   32       135.6   24.1      2       -12 -29 21
grid   ss_cold  allpass  -15%   0.90  200        6     1/8   32       139.7   17.0      2       -14 -24 19
grid   ss_cold  held     +0%    0.90  300        6     1/8   32       148.9   13.8      2       -12 -17 20
grid   ss_cold  allpass  +15%   0.90  300        6     1/8   32       133.4   24.1      2       -13 -29 21
grid   ss_cold  allpass  -15%   0.90  300        6     1/8   32       139.7   17.5      2       -15 -24 20
grid   ss_cold  held     +0%    0.90  400        6     1/8   32       146.9   13.2      2       -12 -17 20
grid   ss_cold  allpass  +15%   0.90  400        6     1/8   32       130.4   24.1      2       -13 -29 21
grid   ss_cold  allpass  -15%   0.90  400        6     1/8   32       136.5   17.5      2       -15 -24 19
grid   ss_cold  held     +0%    0.90  500        6     1/8   32       141.8   13.9      2       -13 -18 20
grid   ss_cold  allpass  +15%   0.90  500        6     1/8   32       126.9   24.0      2       -14 -29 21
grid   ss_cold  allpass  -15%   0.90  500        6     1/8   32       135.6   17.6      2       -14 -26 19
grid   ss_cold  held     +0%    0.90  600        6     1/8   32       138.0   16.9      3       -12 -21 19
grid   ss_cold  allpass  +15%   0.90  600        6     1/8   32       121.4   26.6      2       -15 -31 20
grid   ss_cold  allpass  -15%   0.90  600        6     1/8   32       131.9   20.0      2       -15 -27 19
grid   ss_cold  held     +0%    0.90  700        6     1/8   32       135.3   14.3      3       -12 -21 19
grid   ss_cold  allpass  +15%   0.90  700        6     1/8   32       113.6   23.2      1       -14 -31 20
grid   ss_cold  allpass  -15%   0.90  700        6     1/8   32       127.0   20.8      2       -16 -28 19
grid   ss_cold  held     +0%    0.95  200        6     1/8   32       169.4   12.3      2       -12 -15 23
grid   ss_cold  allpass  +15%   0.95  200        6     1/8   32       143.9   23.6      2       -12 -27 22
grid   ss_cold  allpass  -15%   0.95  200        6     1/8   32       146.5   16.3      2       -15 -22 20
grid   ss_cold  held     +0%    0.95  300        6     1/8   32       164.6   13.9      2       -13 -16 23
grid   ss_cold  allpass  +15%   0.95  300        6     1/8   32       142.7   23.4      2       -13 -27 22
grid   ss_cold  allpass  -15%   0.95  300        6     1/8   32       147.4   17.0      2       -15 -23 21
grid   ss_cold  held     +0%    0.95  400        6     1/8   32       163.8   14.1      2       -12 -17 22
grid   ss_cold  allpass  +15%   0.95  400        6     1/8   32       137.1   24.1      2       -14 -28 22
grid   ss_cold  allpass  -15%   0.95  400        6     1/8   32       143.4   17.0      2       -16 -23 21
grid   ss_cold  held     +0%    0.95  500        6     1/8   32       161.4   13.6      2       -13 -17 22
grid   ss_cold  allpass  +15%   0.95  500        6     1/8   32       134.2   24.1      2       -15 -28 22
grid   ss_cold  allpass  -15%   0.95  500        6     1/8   32       143.0   17.6      2       -15 -25 21
grid   ss_cold  held     +0%    0.95  600        6     1/8   32       156.2   13.8      2       -13 -19 22
grid   ss_cold  allpass  +15%   0.95  600        6     1/8   32       127.3   24.0      2       -16 -29 21
grid   ss_cold  allpass  -15%   0.95  600        6     1/8   32       138.7   17.5      3       -15 -25 20
grid   ss_cold  held     +0%    0.95  700        6     1/8   32       151.0   16.8      2       -13 -21 21
grid   ss_cold  allpass  +15%   0.95  700        6     1/8   32       120.7   24.0      2       -15 -31 21
grid   ss_cold  allpass  -15%   0.95  700        6     1/8   32       132.7   20.8      2       -16 -27 20
grid   ss_cold  held     +0%    1.00  200        6     1/8   32       185.1   13.6      2       -12 -15 26
grid   ss_cold  allpass  +15%   1.00  200        6     1/8   32       152.4   24.0      2       -13 -26 23
grid   ss_cold  allpass  -15%   1.00  200        6     1/8   32       155.8   16.4      2       -16 -21 22
grid   ss_cold  held     +0%    1.00  300        6     1/8   32       182.3   13.6      2       -13 -15 25
grid   ss_cold  allpass  +15%   1.00  300        6     1/8   32       146.3   27.3      2       -14 -27 23
grid   ss_cold  allpass  -15%   1.00  300        6     1/8   32       155.0   15.5      2       -16 -21 22
grid   ss_cold  held     +0%    1.00  400        6     1/8   32       179.6   13.8      2       -14 -15 25
grid   ss_cold  allpass  +15%   1.00  400        6     1/8   32       143.6   24.1      2       -15 -27 23
grid   ss_cold  allpass  -15%   1.00  400        6     1/8   32       151.8   17.0      2       -17 -22 22
grid   ss_cold  held     +0%    1.00  500        6     1/8   32       176.3   13.8      2       -13 -17 24
grid   ss_cold  allpass  +15%   1.00  500        6     1/8   32       140.1   24.0      2       -16 -27 23
grid   ss_cold  allpass  -15%   1.00  500        6     1/8   32       150.4   16.9      2       -15 -23 22
grid   ss_cold  held     +0%    1.00  600        6     1/8   32       173.3   14.1      2       -14 -18 24
grid   ss_cold  allpass  +15%   1.00  600        6     1/8   32       134.2   24.0      2       -17 -27 22
grid   ss_cold  allpass  -15%   1.00  600        6     1/8   32       147.3   17.6      2       -16 -24 21
grid   ss_cold  held     +0%    1.00  700        6     1/8   32       167.6   14.7      2       -13 -20 23
grid   ss_cold  allpass  +15%   1.00  700        6     1/8   32       128.3   30.6      1       -15 -31 22
grid   ss_cold  allpass  -15%   1.00  700        6     1/8   32       139.8   20.0      3       -17 -25 21
grid   ff_cold  held     +0%    0.80  200        6     1/8   32       150.8   13.0      2       -10 -16 21
grid   ff_cold  allpass  +15%   0.80  200        6     1/8   32       158.4   26.5      2       -11 -29 24
grid   ff_cold  allpass  -15%   0.80  200        6     1/8   32       162.2   17.5      2       -13 -24 22
grid   ff_cold  held     +0%    0.80  300        6     1/8   32       146.2   16.3      2       -11 -18 21
grid   ff_cold  allpass  +15%   0.80  300        6     1/8   32       155.6   24.0      2       -12 -29 24
grid   ff_cold  allpass  -15%   0.80  300        6     1/8   32       161.4   17.5      2       -12 -26 23
grid   ff_cold  held     +0%    0.80  400        6     1/8   32       145.6   16.7      2       -11 -18 20
grid   ff_cold  allpass  +15%   0.80  400        6     1/8   32       150.2   26.6      2       -12 -30 24
grid   ff_cold  allpass  -15%   0.80  400        6     1/8   32       159.4   17.6      2       -12 -26 23
grid   ff_cold  held     +0%    0.80  500        6     1/8   32       144.4   13.6      2       -11 -18 20
grid   ff_cold  allpass  +15%   0.80  500        6     1/8   32       147.8   24.0      2       -13 -30 23
grid   ff_cold  allpass  -15%   0.80  500        6     1/8   32       156.0   20.1      2       -13 -27 22
grid   ff_cold  held     +0%    0.80  600        6     1/8   32       142.0   13.8      2       -12 -20 20
grid   ff_cold  allpass  +15%   0.80  600        6     1/8   32       139.0   22.8      1       -12 -31 23
grid   ff_cold  allpass  -15%   0.80  600        6     1/8   32       149.9   20.8      2       -13 -28 22
grid   ff_cold  held     +0%    0.80  700        6     1/8   32       138.2   16.7      2       -11 -22 19
grid   ff_cold  allpass  +15%   0.80  700        6     1/8   32       133.1   23.2      1       -13 -31 23
grid   ff_cold  allpass  -15%   0.80  700        6     1/8   32       147.1   20.3      2       -14 -28 22
grid   ff_cold  held     +0%    0.85  200        6     1/8   32       169.1   13.6      2       -11 -16 24
grid   ff_cold  allpass  +15%   0.85  200        6     1/8   32       170.7   20.7      2       -11 -26 26
grid   ff_cold  allpass  -15%   0.85  200        6     1/8   32       172.5   16.9      2       -14 -22 24
grid   ff_cold  held     +0%    0.85  300        6     1/8   32       167.6   13.6      2       -11 -16 23
grid   ff_cold  allpass  +15%   0.85  300        6     1/8   32       167.4   20.8      2       -11 -27 25
grid   ff_cold  allpass  -15%   0.85  300        6     1/8   32       167.9   17.5      2       -13 -25 24
grid   ff_cold  held     +0%    0.85  400        6     1/8   32       167.0   13.0      2       -12 -16 23
grid   ff_cold  allpass  +15%   0.85  400        6     1/8   32       159.8   23.6      2       -13 -28 26
grid   ff_cold  allpass  -15%   0.85  400        6     1/8   32       166.9   17.5      2       -13 -25 24
grid   ff_cold  held     +0%    0.85  500        6     1/8   32       162.2   16.3      2       -12 -18 23
grid   ff_cold  allpass  +15%   0.85  500        6     1/8   32       152.3   26.8      2       -14 -30 25
grid   ff_cold  allpass  -15%   0.85  500        6     1/8   32       165.9   17.5      2       -14 -25 24
grid   ff_cold  held     +0%    0.85  600        6     1/8   32       159.6   14.3      2       -12 -19 22
grid   ff_cold  allpass  +15%   0.85  600        6     1/8   32       148.0   27.2      1       -13 -31 25
grid   ff_cold  allpass  -15%   0.85  600        6     1/8   32       162.3   20.0      2       -14 -26 24
grid   ff_cold  held     +0%    0.85  700        6     1/8   32       157.3   14.1      2       -12 -20 22
grid   ff_cold  allpass  +15%   0.85  700        6     1/8   32       141.1   24.1      1       -14 -31 24
grid   ff_cold  allpass  -15%   0.85  700        6     1/8   32       155.6   20.3      2       -15 -27 23
grid   ff_cold  held     +0%    0.90  200        6     1/8   32       191.0   13.8      2       -12 -15 26
grid   ff_cold  allpass  +15%   0.90  200        6     1/8   32       178.3   23.2      2       -12 -26 27
grid   ff_cold  allpass  -15%   0.90  200        6     1/8   32       182.6   16.9      2       -14 -21 25
grid   ff_cold  held     +0%    0.90  300        6     1/8   32       187.1   13.0      2       -12 -15 26
grid   ff_cold  allpass  +15%   0.90  300        6     1/8   32       177.3   20.7      2       -12 -25 27
grid   ff_cold  allpass  -15%   0.90  300        6     1/8   32       181.7   16.9      2       -15 -21 25
grid   ff_cold  held     +0%    0.90  400        6     1/8   32       183.1   13.8      2       -12 -16 26
grid   ff_cold  allpass  +15%   0.90  400        6     1/8   32       172.1   22.9      2       -13 -26 27
grid   ff_cold  allpass  -15%   0.90  400        6     1/8   32       178.0   17.6      3       -14 -24 25
grid   ff_cold  held     +0%    0.90  500        6     1/8   32       183.8   14.3      1       -13 -17 25
grid   ff_cold  allpass  +15%   0.90  500        6     1/8   32       164.4   23.3      2       -14 -27 26
grid   ff_cold  allpass  -15%   0.90  500        6     1/8   32       173.4   17.5      2       -14 -24 25
grid   ff_cold  held     +0%    0.90  600        6     1/8   32       180.9   13.8      2       -13 -17 25
grid   ff_cold  allpass  +15%   0.90  600        6     1/8   32       158.3   30.6      1       -14 -31 26
grid   ff_cold  allpass  -15%   0.90  600        6     1/8   32       168.9   20.3      2       -15 -25 25
grid   ff_cold  held     +0%    0.90  700        6     1/8   32       175.4   16.9      2       -13 -20 25
grid   ff_cold  allpass  +15%   0.90  700        6     1/8   32       152.7   27.4      1       -15 -31 26
grid   ff_cold  allpass  -15%   0.90  700        6     1/8   32       166.5   20.0      2       -15 -25 25
grid   ff_cold  held     +0%    0.95  200        6     1/8   32       213.2   13.6      2       -12 -14 29
grid   ff_cold  allpass  +15%   0.95  200        6     1/8   32       190.1   20.7      2       -12 -24 28
grid   ff_cold  allpass  -15%   0.95  200        6     1/8   32       191.4   16.3      1       -15 -20 27
grid   ff_cold  held     +0%    0.95  300        6     1/8   32       210.2   13.9      1       -13 -14 29
grid   ff_cold  allpass  +15%   0.95  300        6     1/8   32       183.9   23.2      2       -13 -25 28
grid   ff_cold  allpass  -15%   0.95  300        6     1/8   32       191.3   17.0      2       -16 -20 27
grid   ff_cold  held     +0%    0.95  400        6     1/8   32       206.9   13.8      2       -13 -15 28
grid   ff_cold  allpass  +15%   0.95  400        6     1/8   32       177.0   24.0      2       -14 -26 28
grid   ff_cold  allpass  -15%   0.95  400        6     1/8   32       189.6   16.9      2       -14 -22 27
grid   ff_cold  held     +0%    0.95  500        6     1/8   32       204.6   13.8      2       -13 -15 28
grid   ff_cold  allpass  +15%   0.95  500        6     1/8   32       173.2   24.0      2       -15 -26 28
grid   ff_cold  allpass  -15%   0.95  500        6     1/8   32       184.8   17.5      2       -15 -23 27
grid   ff_cold  held     +0%    0.95  600        6     1/8   32       199.4   14.3      2       -13 -17 28
grid   ff_cold  allpass  +15%   0.95  600        6     1/8   32       165.3   33.8      1       -14 -30 27
grid   ff_cold  allpass  -15%   0.95  600        6     1/8   32       180.1   20.1      2       -16 -24 26
grid   ff_cold  held     +0%    0.95  700        6     1/8   32       196.2   14.3      2       -13 -18 27
grid   ff_cold  allpass  +15%   0.95  700        6     1/8   32       158.4   27.3      1       -16 -30 27
grid   ff_cold  allpass  -15%   0.95  700        6     1/8   32       175.1   20.3      2       -17 -24 26
grid   ff_cold  held     +0%    1.00  200        6     1/8   32       235.1   13.8      2       -13 -13 32
grid   ff_cold  allpass  +15%   1.00  200        6     1/8   32       199.1   20.1      2       -13 -23 30
grid   ff_cold  allpass  -15%   1.00  200        6     1/8   32       201.9   16.4      2       -16 -19 28
grid   ff_cold  held     +0%    1.00  300        6     1/8   32       230.1   13.8      2       -13 -14 32
grid   ff_cold  allpass  +15%   1.00  300        6     1/8   32       196.7   20.7      2       -14 -23 29
grid   ff_cold  allpass  -15%   1.00  300        6     1/8   32       200.6   17.0      1       -17 -19 28
grid   ff_cold  held     +0%    1.00  400        6     1/8   32       228.6   13.8      2       -14 -14 31
grid   ff_cold  allpass  +15%   1.00  400        6     1/8   32       186.2   24.0      2       -15 -25 29
grid   ff_cold  allpass  -15%   1.00  400        6     1/8   32       195.1   17.5      2       -15 -22 28
grid   ff_cold  held     +0%    1.00  500        6     1/8   32       227.1   14.0      2       -14 -14 31
grid   ff_cold  allpass  +15%   1.00  500        6     1/8   32       179.7   26.6      2       -16 -26 29
grid   ff_cold  allpass  -15%   1.00  500        6     1/8   32       194.0   17.5      2       -16 -22 28
grid   ff_cold  held     +0%    1.00  600        6     1/8   32       222.3   14.7      2       -14 -16 31
grid   ff_cold  allpass  +15%   1.00  600        6     1/8   32       176.6   27.4      1       -15 -28 28
grid   ff_cold  allpass  -15%   1.00  600        6     1/8   32       190.0   17.5      2       -16 -22 28
grid   ff_cold  held     +0%    1.00  700        6     1/8   32       216.9   15.8      2       -14 -17 30
grid   ff_cold  allpass  +15%   1.00  700        6     1/8   32       165.0   33.8      1       -16 -30 28
grid   ff_cold  allpass  -15%   1.00  700        6     1/8   32       185.3   17.6      2       -17 -23 27
grid   ff_hot   held     +0%    0.80  200        6     1/8   32       147.2   13.6      2       -10 -18 20
grid   ff_hot   allpass  +15%   0.80  200        6     1/8   32       153.3   24.0      2       -11 -30 23
grid   ff_hot   allpass  -15%   0.80  200        6     1/8   32       153.2   17.6      2       -14 -26 22
grid   ff_hot   held     +0%    0.80  300        6     1/8   32       146.1   13.5      2       -10 -18 20
grid   ff_hot   allpass  +15%   0.80  300        6     1/8   32       147.8   24.0      2       -12 -30 24
grid   ff_hot   allpass  -15%   0.80  300        6     1/8   32       154.8   17.5      2       -12 -27 22
grid   ff_hot   held     +0%    0.80  400        6     1/8   32       142.5   13.8      2       -11 -19 20
grid   ff_hot   allpass  +15%   0.80  400        6     1/8   32       147.3   24.0      1       -12 -31 23
grid   ff_hot   allpass  -15%   0.80  400        6     1/8   32       150.4   20.3      2       -13 -28 22
grid   ff_hot   held     +0%    0.80  500        6     1/8   32       139.7   16.7      2       -11 -21 20
grid   ff_hot   allpass  +15%   0.80  500        6     1/8   32       142.6   24.0      1       -14 -31 23
grid   ff_hot   allpass  -15%   0.80  500        6     1/8   32       149.4   20.3      2       -13 -28 22
grid   ff_hot   held     +0%    0.80  600        6     1/8   32       138.8   14.3      3       -11 -21 19
grid   ff_hot   allpass  +15%   0.80  600        6     1/8   32       130.3   20.8      1       -13 -31 23
grid   ff_hot   allpass  -15%   0.80  600        6     1/8   32       146.3   20.8      2       -14 -29 21
grid   ff_hot   held     +0%    0.80  700        6     1/8   32       133.1   16.7      2       -12 -24 19
grid   ff_hot   allpass  +15%   0.80  700        6     1/8   32       124.6   20.4      1       -14 -31 23
grid   ff_hot   allpass  -15%   0.80  700        6     1/8   32       141.2   23.2      2       -14 -30 21
grid   ff_hot   held     +0%    0.85  200        6     1/8   32       169.1   12.9      2       -11 -16 23
grid   ff_hot   allpass  +15%   0.85  200        6     1/8   32       165.3   20.8      2       -11 -27 25
grid   ff_hot   allpass  -15%   0.85  200        6     1/8   32       164.7   17.4      2       -15 -24 23
grid   ff_hot   held     +0%    0.85  300        6     1/8   32       163.1   13.8      2       -12 -18 23
grid   ff_hot   allpass  +15%   0.85  300        6     1/8   32       161.1   24.0      2       -12 -28 25
grid   ff_hot   allpass  -15%   0.85  300        6     1/8   32       162.6   17.5      3       -13 -26 23
grid   ff_hot   held     +0%    0.85  400        6     1/8   32       162.9   14.1      1       -11 -18 22
grid   ff_hot   allpass  +15%   0.85  400        6     1/8   32       156.5   20.8      2       -13 -28 24
grid   ff_hot   allpass  -15%   0.85  400        6     1/8   32       160.7   20.0      3       -14 -26 23
grid   ff_hot   held     +0%    0.85  500        6     1/8   32       160.7   13.6      2       -12 -18 22
grid   ff_hot   allpass  +15%   0.85  500        6     1/8   32       149.0   23.6      2       -14 -30 24
grid   ff_hot   allpass  -15%   0.85  500        6     1/8   32       157.9   20.1      2       -14 -27 23
grid   ff_hot   held     +0%    0.85  600        6     1/8   32       155.9   16.3      2       -12 -21 22
grid   ff_hot   allpass  +15%   0.85  600        6     1/8   32       143.2   24.0      2       -13 -31 24
grid   ff_hot   allpass  -15%   0.85  600        6     1/8   32       155.6   20.3      2       -14 -27 23
grid   ff_hot   held     +0%    0.85  700        6     1/8   32       152.5   15.2      2       -12 -22 21
grid   ff_hot   allpass  +15%   0.85  700        6     1/8   32       132.9   23.8      1       -16 -31 24
grid   ff_hot   allpass  -15%   0.85  700        6     1/8   32       150.6   23.2      2       -15 -28 22
grid   ff_hot   held     +0%    0.90  200        6     1/8   32       186.1   13.8      2       -12 -16 26
grid   ff_hot   allpass  +15%   0.90  200        6     1/8   32       171.7   23.2      2       -13 -27 26
grid   ff_hot   allpass  -15%   0.90  200        6     1/8   32       174.4   17.0      2       -15 -23 24
grid   ff_hot   held     +0%    0.90  300        6     1/8   32       184.5   13.6      2       -12 -16 25
grid   ff_hot   allpass  +15%   0.90  300        6     1/8   32       166.0   24.1      2       -14 -28 26
grid   ff_hot   allpass  -15%   0.90  300        6     1/8   32       175.5   17.0      2       -14 -24 24
grid   ff_hot   held     +0%    0.90  400        6     1/8   32       182.1   13.8      2       -12 -17 25
grid   ff_hot   allpass  +15%   0.90  400        6     1/8   32       162.1   24.0      2       -14 -28 26
grid   ff_hot   allpass  -15%   0.90  400        6     1/8   32       171.2   17.6      2       -14 -25 24
grid   ff_hot   held     +0%    0.90  500        6     1/8   32       176.9   13.8      2       -12 -18 25
grid   ff_hot   allpass  +15%   0.90  500        6     1/8   32       159.7   24.0      2       -15 -28 25
grid   ff_hot   allpass  -15%   0.90  500        6     1/8   32       167.3   17.5      3       -15 -25 24
grid   ff_hot   held     +0%    0.90  600        6     1/8   32       176.1   14.1      2       -12 -19 24
grid   ff_hot   allpass  +15%   0.90  600        6     1/8   32       152.6   24.1      2       -14 -31 25
grid   ff_hot   allpass  -15%   0.90  600        6     1/8   32       164.1   20.1      2       -16 -26 24
grid   ff_hot   held     +0%    0.90  700        6     1/8   32       169.0   16.9      2       -13 -22 24
grid   ff_hot   allpass  +15%   0.90  700        6     1/8   32       144.9   24.0      2       -15 -31 25
grid   ff_hot   allpass  -15%   0.90  700        6     1/8   32       158.3   23.3      2       -16 -27 24
grid   ff_hot   held     +0%    0.95  200        6     1/8   32       209.2   13.6      2       -12 -15 29
grid   ff_hot   allpass  +15%   0.95  200        6     1/8   32       184.3   20.7      2       -13 -25 27
grid   ff_hot   allpass  -15%   0.95  200        6     1/8   32       183.0   17.5      2       -16 -22 26
grid   ff_hot   held     +0%    0.95  300        6     1/8   32       206.2   13.8      2       -13 -15 28
grid   ff_hot   allpass  +15%   0.95  300        6     1/8   32       178.2   23.4      2       -13 -26 28
grid   ff_hot   allpass  -15%   0.95  300        6     1/8   32       184.2   19.7      2       -15 -24 26
grid   ff_hot   held     +0%    0.95  400        6     1/8   32       201.8   13.8      2       -13 -16 28
grid   ff_hot   allpass  +15%   0.95  400        6     1/8   32       171.2   23.4      2       -15 -27 27
grid   ff_hot   allpass  -15%   0.95  400        6     1/8   32       181.1   17.6      2       -15 -24 26
grid   ff_hot   held     +0%    0.95  500        6     1/8   32       199.7   14.3      2       -13 -17 27
grid   ff_hot   allpass  +15%   0.95  500        6     1/8   32       161.8   26.8      2       -16 -28 27
grid   ff_hot   allpass  -15%   0.95  500        6     1/8   32       177.8   17.5      2       -15 -24 26
grid   ff_hot   held     +0%    0.95  600        6     1/8   32       193.1   16.8      3       -14 -19 27
grid   ff_hot   allpass  +15%   0.95  600        6     1/8   32       160.6   27.4      2       -15 -30 27
grid   ff_hot   allpass  -15%   0.95  600        6     1/8   32       172.5   20.3      3       -16 -25 25
grid   ff_hot   held     +0%    0.95  700        6     1/8   32       191.1   14.7      2       -13 -20 26
grid   ff_hot   allpass  +15%   0.95  700        6     1/8   32       152.3   27.2      1       -16 -31 26
grid   ff_hot   allpass  -15%   0.95  700        6     1/8   32       165.5   20.8      2       -17 -26 25
grid   ff_hot   held     +0%    1.00  200        6     1/8   32       229.7   13.6      2       -12 -14 32
grid   ff_hot   allpass  +15%   1.00  200        6     1/8   32       189.4   23.4      2       -14 -25 29
grid   ff_hot   allpass  -15%   1.00  200        6     1/8   32       191.7   17.1      2       -17 -21 27
grid   ff_hot   held     +0%    1.00  300        6     1/8   32       227.9   13.8      2       -13 -14 31
grid   ff_hot   allpass  +15%   1.00  300        6     1/8   32       186.5   23.4      2       -15 -25 29
grid   ff_hot   allpass  -15%   1.00  300        6     1/8   32       192.0   16.9      2       -15 -22 27
grid   ff_hot   held     +0%    1.00  400        6     1/8   32       225.5   14.3      1       -14 -15 31
grid   ff_hot   allpass  +15%   1.00  400        6     1/8   32       182.9   23.4      2       -16 -25 28
grid   ff_hot   allpass  -15%   1.00  400        6     1/8   32       189.8   17.1      2       -16 -22 27
grid   ff_hot   held     +0%    1.00  500        6     1/8   32       221.3   14.3      2       -13 -16 30
grid   ff_hot   allpass  +15%   1.00  500        6     1/8   32       171.6   24.1      2       -16 -27 28
grid   ff_hot   allpass  -15%   1.00  500        6     1/8   32       185.9   17.5      2       -16 -23 27
grid   ff_hot   held     +0%    1.00  600        6     1/8   32       213.1   16.7      2       -14 -18 30
grid   ff_hot   allpass  +15%   1.00  600        6     1/8   32       170.8   24.0      2       -15 -28 28
grid   ff_hot   allpass  -15%   1.00  600        6     1/8   32       181.8   20.7      2       -17 -24 27
grid   ff_hot   held     +0%    1.00  700        6     1/8   32       211.2   15.6      2       -14 -19 29
grid   ff_hot   allpass  +15%   1.00  700        6     1/8   32       161.4   27.4      1       -16 -30 27
grid   ff_hot   allpass  -15%   1.00  700        6     1/8   32       178.5   20.0      2       -18 -24 26
error  tt       allpass  -30%   1.00  2 GHz      6     1/8   32       169.6   17.6      2       -17 -23 23
error  tt       allpass  -20%   1.00  2 GHz      6     1/8   32       178.0   16.9      2       -16 -22 25
error  tt       allpass  -10%   1.00  2 GHz      6     1/8   32       183.2   16.9      2       -15 -22 26
error  tt       allpass  +0%    1.00  2 GHz      6     1/8   32       182.2   16.9      2       -14 -22 26
error  tt       allpass  +10%   1.00  2 GHz      6     1/8   32       180.6   20.1      2       -14 -23 27
error  tt       allpass  +20%   1.00  2 GHz      6     1/8   32       169.9   23.4      2       -15 -25 27
error  tt       allpass  +30%   1.00  2 GHz      6     1/8   32       168.0   23.4      2       -12 -27 27
error  ss_hot   allpass  -30%   1.00  2 GHz      6     1/8   32       145.1   19.5      2       -19 -24 20
error  ss_hot   allpass  -20%   1.00  2 GHz      6     1/8   32       153.0   17.5      2       -18 -23 21
error  ss_hot   allpass  -10%   1.00  2 GHz      6     1/8   32       155.9   17.0      2       -17 -23 22
error  ss_hot   allpass  +0%    1.00  2 GHz      6     1/8   32       155.2   20.1      2       -16 -24 23
error  ss_hot   allpass  +10%   1.00  2 GHz      6     1/8   32       151.5   24.1      2       -14 -27 23
error  ss_hot   allpass  +20%   1.00  2 GHz      6     1/8   32       148.8   24.0      1       -15 -27 24
error  ss_hot   allpass  +30%   1.00  2 GHz      6     1/8   32       140.3   26.8      2       -16 -29 24
error  ss_cold  allpass  -30%   1.00  2 GHz      6     1/8   32       147.3   17.1      2       -18 -22 20
error  ss_cold  allpass  -20%   1.00  2 GHz      6     1/8   32       153.9   16.4      2       -17 -21 21
error  ss_cold  allpass  -10%   1.00  2 GHz      6     1/8   32       153.2   17.6      3       -16 -22 22
error  ss_cold  allpass  +0%    1.00  2 GHz      6     1/8   32       157.5   16.9      2       -15 -21 23
error  ss_cold  allpass  +10%   1.00  2 GHz      6     1/8   32       152.8   20.7      2       -13 -25 23
error  ss_cold  allpass  +20%   1.00  2 GHz      6     1/8   32       149.3   20.8      2       -13 -26 24
error  ss_cold  allpass  +30%   1.00  2 GHz      6     1/8   32       144.7   24.1      2       -14 -27 24
error  ff_cold  allpass  -30%   1.00  2 GHz      6     1/8   32       192.9   17.1      2       -18 -20 26
error  ff_cold  allpass  -20%   1.00  2 GHz      6     1/8   32       200.0   16.8      1       -17 -19 27
error  ff_cold  allpass  -10%   1.00  2 GHz      6     1/8   32       204.9   17.0      2       -14 -21 29
error  ff_cold  allpass  +0%    1.00  2 GHz      6     1/8   32       204.2   16.9      2       -13 -21 29
error  ff_cold  allpass  +10%   1.00  2 GHz      6     1/8   32       201.2   17.6      2       -13 -22 30
error  ff_cold  allpass  +20%   1.00  2 GHz      6     1/8   32       193.6   23.4      2       -14 -24 30
error  ff_cold  allpass  +30%   1.00  2 GHz      6     1/8   32       180.5   30.6      1       -15 -27 30
error  ff_hot   allpass  -30%   1.00  2 GHz      6     1/8   32       184.0   18.6      2       -17 -23 25
error  ff_hot   allpass  -20%   1.00  2 GHz      6     1/8   32       192.9   17.3      2       -16 -22 27
error  ff_hot   allpass  -10%   1.00  2 GHz      6     1/8   32       196.5   17.0      2       -15 -22 28
error  ff_hot   allpass  +0%    1.00  2 GHz      6     1/8   32       198.2   17.0      2       -14 -22 28
error  ff_hot   allpass  +10%   1.00  2 GHz      6     1/8   32       194.3   17.5      2       -14 -23 29
error  ff_hot   allpass  +20%   1.00  2 GHz      6     1/8   32       186.2   20.8      2       -15 -25 29
error  ff_hot   allpass  +30%   1.00  2 GHz      6     1/8   32       180.6   26.8      1       -12 -28 29
bits   tt       held     +0%    0.85  700        5     1/8   32       137.6   7.8       2       -6 -11 20
bits   tt       held     +0%    0.85  700        6     1/8   32       139.7   16.9      2       -12 -23 20
bits   tt       held     +0%    0.85  700        7     1/8   32       140.8   33.8      2       -24 -46 20
bits   tt       held     +0%    0.85  700        8     1/8   32       141.5   88.4      2       -48 -94 20
mu     tt       held     +0%    0.85  700        6     1/1   8        130.4   1.2       9       -12 -24 19
mu     tt       held     +0%    0.85  700        6     1/1   16       134.8   2.6       8       -12 -23 19
mu     tt       held     +0%    0.85  700        6     1/1   32       130.8   6.2       10      -12 -24 20
mu     tt       held     +0%    0.85  700        6     1/1   64       131.3   10.0      8       -11 -22 19
mu     tt       held     +0%    0.85  700        6     1/2   8        133.8   1.4       7       -12 -22 19
mu     tt       held     +0%    0.85  700        6     1/2   16       134.9   3.1       5       -12 -22 20
mu     tt       held     +0%    0.85  700        6     1/2   32       134.2   6.3       7       -12 -22 20
mu     tt       held     +0%    0.85  700        6     1/2   64       137.7   12.3      6       -12 -22 19
mu     tt       held     +0%    0.85  700        6     1/4   8        137.5   2.1       3       -12 -22 19
mu     tt       held     +0%    0.85  700        6     1/4   16       140.2   4.7       4       -12 -22 20
mu     tt       held     +0%    0.85  700        6     1/4   32       137.4   10.2      4       -12 -22 20
mu     tt       held     +0%    0.85  700        6     1/4   64       141.0   17.8      2       -12 -21 19
mu     tt       held     +0%    0.85  700        6     1/8   8        139.9   3.6       3       -12 -22 19
mu     tt       held     +0%    0.85  700        6     1/8   16       141.9   7.5       2       -12 -22 20
mu     tt       held     +0%    0.85  700        6     1/8   32       139.7   16.9      2       -12 -23 20
mu     tt       held     +0%    0.85  700        6     1/8   64       142.3   28.4      1       -12 -21 19
mu     tt       held     +0%    0.85  700        6     1/16  8        140.8   6.5       1       -12 -22 19
mu     tt       held     +0%    0.85  700        6     1/16  16       142.3   13.5      1       -12 -22 20
mu     tt       held     +0%    0.85  700        6     1/16  32       141.6   29.9      1       -12 -23 20
mu     tt       held     +0%    0.85  700        6     1/16  64       142.3   51.7      1       -12 -21 19
bits   ss_hot   held     +0%    0.85  700        5     1/8   32       119.7   7.8       2       -5 -12 17
bits   ss_hot   held     +0%    0.85  700        6     1/8   32       120.6   17.1      2       -12 -26 17
bits   ss_hot   held     +0%    0.85  700        7     1/8   32       122.3   33.1      2       -24 -51 17
bits   ss_hot   held     +0%    0.85  700        8     1/8   32       122.3   72.5      2       -49 -103 17
mu     ss_hot   held     +0%    0.85  700        6     1/1   8        109.7   1.2       10      -11 -27 17
mu     ss_hot   held     +0%    0.85  700        6     1/1   16       112.3   2.4       8       -12 -26 17
mu     ss_hot   held     +0%    0.85  700        6     1/1   32       110.2   4.7       8       -11 -26 17
mu     ss_hot   held     +0%    0.85  700        6     1/1   64       110.2   9.3       8       -11 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/2   8        115.5   1.4       7       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/2   16       118.8   3.0       7       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/2   32       117.8   6.4       7       -11 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/2   64       119.1   11.9      4       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/4   8        117.6   2.2       4       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/4   16       120.0   4.4       3       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/4   32       119.1   10.2      4       -12 -26 17
mu     ss_hot   held     +0%    0.85  700        6     1/4   64       119.7   19.1      2       -12 -26 17
mu     ss_hot   held     +0%    0.85  700        6     1/8   8        120.9   3.8       3       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/8   16       119.0   8.0       2       -12 -26 17
mu     ss_hot   held     +0%    0.85  700        6     1/8   32       120.6   17.1      2       -12 -26 17
mu     ss_hot   held     +0%    0.85  700        6     1/8   64       121.0   31.6      1       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/16  8        120.9   7.0       1       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/16  16       120.3   14.6      1       -12 -25 17
mu     ss_hot   held     +0%    0.85  700        6     1/16  32       121.6   30.6      1       -12 -26 17
mu     ss_hot   held     +0%    0.85  700        6     1/16  64       121.0   57.6      1       -12 -25 17
bits   ss_cold  held     +0%    0.85  700        5     1/8   32       119.3   7.6       2       -6 -11 17
bits   ss_cold  held     +0%    0.85  700        6     1/8   32       122.1   14.3      1       -11 -22 17
bits   ss_cold  held     +0%    0.85  700        7     1/8   32       122.7   30.6      2       -23 -46 17
bits   ss_cold  held     +0%    0.85  700        8     1/8   32       123.0   68.8      2       -47 -92 17
mu     ss_cold  held     +0%    0.85  700        6     1/1   8        109.1   1.1       10      -11 -24 17
mu     ss_cold  held     +0%    0.85  700        6     1/1   16       114.9   2.2       8       -11 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/1   32       112.8   4.6       9       -11 -24 17
mu     ss_cold  held     +0%    0.85  700        6     1/1   64       109.4   9.3       9       -11 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/2   8        114.5   1.4       7       -11 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/2   16       117.4   3.0       4       -12 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/2   32       118.8   6.2       5       -11 -22 17
mu     ss_cold  held     +0%    0.85  700        6     1/2   64       116.8   11.4      4       -11 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/4   8        119.9   2.1       4       -11 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/4   16       120.2   4.6       3       -12 -22 17
mu     ss_cold  held     +0%    0.85  700        6     1/4   32       120.8   8.7       4       -12 -22 17
mu     ss_cold  held     +0%    0.85  700        6     1/4   64       119.7   18.4      2       -12 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/8   8        121.6   3.7       2       -11 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/8   16       121.8   6.9       2       -12 -22 17
mu     ss_cold  held     +0%    0.85  700        6     1/8   32       122.1   14.3      1       -11 -22 17
mu     ss_cold  held     +0%    0.85  700        6     1/8   64       121.2   29.4      1       -12 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/16  8        122.6   6.6       2       -11 -23 17
mu     ss_cold  held     +0%    0.85  700        6     1/16  16       121.8   13.0      1       -12 -22 17
mu     ss_cold  held     +0%    0.85  700        6     1/16  32       122.1   25.3      1       -11 -22 17
mu     ss_cold  held     +0%    0.85  700        6     1/16  64       121.2   55.2      1       -12 -23 17
bits   ff_cold  held     +0%    0.85  700        5     1/8   32       154.0   7.8       2       -6 -10 22
bits   ff_cold  held     +0%    0.85  700        6     1/8   32       157.3   14.1      2       -12 -20 22
bits   ff_cold  held     +0%    0.85  700        7     1/8   32       158.7   33.1      3       -24 -42 22
bits   ff_cold  held     +0%    0.85  700        8     1/8   32       158.9   68.7      3       -48 -83 22
mu     ff_cold  held     +0%    0.85  700        6     1/1   8        144.1   1.4       12      -12 -21 21
mu     ff_cold  held     +0%    0.85  700        6     1/1   16       144.8   2.6       9       -12 -21 22
mu     ff_cold  held     +0%    0.85  700        6     1/1   32       149.6   5.1       8       -12 -21 22
mu     ff_cold  held     +0%    0.85  700        6     1/1   64       151.6   10.0      6       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/2   8        148.0   1.5       8       -12 -21 22
mu     ff_cold  held     +0%    0.85  700        6     1/2   16       153.6   3.2       5       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/2   32       154.6   6.7       4       -12 -21 22
mu     ff_cold  held     +0%    0.85  700        6     1/2   64       153.8   12.6      5       -12 -20 21
mu     ff_cold  held     +0%    0.85  700        6     1/4   8        155.9   2.1       4       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/4   16       155.0   4.8       3       -12 -21 22
mu     ff_cold  held     +0%    0.85  700        6     1/4   32       154.8   9.8       4       -12 -21 22
mu     ff_cold  held     +0%    0.85  700        6     1/4   64       156.1   17.9      3       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/8   8        157.1   3.5       2       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/8   16       157.8   7.0       2       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/8   32       157.3   14.1      2       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/8   64       156.1   29.2      1       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/16  8        157.4   6.3       1       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/16  16       158.1   12.8      1       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/16  32       158.5   26.5      1       -12 -20 22
mu     ff_cold  held     +0%    0.85  700        6     1/16  64       156.9   50.4      1       -12 -20 21
bits   ff_hot   held     +0%    0.85  700        5     1/8   32       150.5   8.2       2       -6 -11 21
bits   ff_hot   held     +0%    0.85  700        6     1/8   32       152.5   15.2      2       -12 -22 21
bits   ff_hot   held     +0%    0.85  700        7     1/8   32       153.6   33.0      2       -24 -45 21
bits   ff_hot   held     +0%    0.85  700        8     1/8   32       153.5   68.9      2       -49 -91 21
mu     ff_hot   held     +0%    0.85  700        6     1/1   8        140.4   1.3       11      -12 -23 21
mu     ff_hot   held     +0%    0.85  700        6     1/1   16       141.8   2.6       10      -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/1   32       146.8   5.1       8       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/1   64       141.3   10.0      8       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/2   8        143.6   1.6       8       -12 -23 21
mu     ff_hot   held     +0%    0.85  700        6     1/2   16       150.1   3.3       5       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/2   32       149.0   6.7       6       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/2   64       148.4   12.7      3       -11 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/4   8        149.2   2.2       4       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/4   16       150.6   4.7       3       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/4   32       151.1   9.6       4       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/4   64       151.0   18.6      2       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/8   8        152.9   3.7       3       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/8   16       151.0   7.7       2       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/8   32       152.5   15.2      2       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/8   64       152.1   31.3      1       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/16  8        153.0   6.8       1       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/16  16       151.0   13.3      1       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/16  32       153.0   26.8      1       -12 -22 21
mu     ff_hot   held     +0%    0.85  700        6     1/16  64       153.2   53.5      1       -12 -22 21
=====  =======  =======  =====  ====  =========  ====  ====  =======  ======  ========  ======  ===========
