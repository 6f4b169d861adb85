* tap under test with its bench sources and loads
.subckt tap_dut dsp dsn wsp wsn outp outn vdd vss

* data driver, 100 ohm per side
Rdp dsp dinp 100
Rdn dsn dinn 100

* weight driver, 1 kohm per side
Rwp wsp wp 1k
Rwn wsn wn 1k

* bench reference current
Iref vdd iref 20u

X1 dinp dinn wp wn iref outp outn vdd vss tap

* other taps and the slicer
Cloadp outp vss 200f
Cloadn outn vss 200f
.ends tap_dut
