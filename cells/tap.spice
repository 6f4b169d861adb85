* tap: one tap-weight multiplier
.subckt tap dinp dinn wp wn iref outp outn vdd vss
Xinput dinp dinn vcm gp gn vss tap_input
Xcore gp gn wp wn vcm nbias pp pn vdd vss tap_core
Xbias iref vcm vcm nbias vdd vss tap_bias
Xmirror pp pn outp outn vdd vss tap_mirror
.ends tap
