* weight DAC driving a tap, with their bench sources and loads

* bit of weight w of a two's-complement code given as a voltage
.func dacoffset(c) = {floor(c + 0.5) + 64*(c < -0.5)}
.func dacbit(c, w) = {floor(dacoffset(c)/w) - 2*floor(dacoffset(c)/(2*w))}

.subckt dac_dut vcode t5 t4 t3 t2 t1 t0 dsp dsn wp wn outp outn vdd vss

* code levels from the code voltage (-31 to +31), each added to its step source tk
B5 s5 t5 V = {vdd}*dacbit(v(vcode), 32)
B4 s4 t4 V = {vdd}*dacbit(v(vcode), 16)
B3 s3 t3 V = {vdd}*dacbit(v(vcode), 8)
B2 s2 t2 V = {vdd}*dacbit(v(vcode), 4)
B1 s1 t1 V = {vdd}*dacbit(v(vcode), 2)
B0 s0 t0 V = {vdd}*dacbit(v(vcode), 1)

* code drivers, 1 kohm each as a small logic cell
R5 s5 code5 1k
R4 s4 code4 1k
R3 s3 code3 1k
R2 s2 code2 1k
R1 s1 code1 1k
R0 s0 code0 1k

* data driver, 100 ohm per side
Rdp dsp dinp 100
Rdn dsn dinn 100

* bench reference currents, one a block
Irefd vdd irefd 20u
Ireft vdd ireft 20u

Xdac code5 code4 code3 code2 code1 code0 irefd wp wn vdd vss weight_dac
Xtap dinp dinn wp wn ireft outp outn vdd vss tap

* other taps and the slicer
Cloadp outp vss 200f
Cloadn outn vss 200f
.ends dac_dut
