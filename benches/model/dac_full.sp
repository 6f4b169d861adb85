* model block: the weight DAC's output at its two full codes

* Supply and reference
Vdd vdd 0 {vdd}
.csparam supply = {vdd}
Iref vdd iref 20u

* Code drivers, +31 first
V5 code5 0 0
V4 code4 0 {vdd}
V3 code3 0 {vdd}
V2 code2 0 {vdd}
V1 code1 0 {vdd}
V0 code0 0 {vdd}

Xdac code5 code4 code3 code2 code1 code0 iref wp wn vdd 0 weight_dac

.control
set num_threads=1
save wp wn

* Take +31, then -31 (100001)
op
let full_pos = v(wp) - v(wn)
echo "full_pos_v = $&full_pos"
destroy
alter v5 dc = $&supply
alter v4 dc = 0
alter v3 dc = 0
alter v2 dc = 0
alter v1 dc = 0
op
let full_neg = v(wp) - v(wn)
echo "full_neg_v = $&full_neg"
.endc
.end
