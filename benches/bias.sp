* tap_bias block bench: stack feed against 4 iref
.include $ROOT/cells/tap_bias.spice

* Supply, reference current and the bias cell with its loop closed
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xb iref vcm vcm nbias vdd 0 tap_bias

* Reference rppd of RD's size at 4 iref, its low end held at RD's low end
Ecal cal 0 xb.rx 0 1
Ical cal rcal 80u
XRcal rcal cal 0 rppd w=2u l=16u b=0

.control
set num_threads=1
save all
op

* Stack current over 4 iref, from the drops across RD and its copy
let feed_copy = (v(xb.rd) - v(xb.rx))/(v(rcal) - v(cal))
echo "feed_copy = $&feed_copy"

* OTA pair headroom: MA1 drain on the load diode, MA2 drain on vcm
let vcm_v = v(vcm)
let tail_v = v(xb.tail)
let ma1_vds_v = v(xb.oa) - v(xb.tail)
let ma2_vds_v = v(vcm) - v(xb.tail)
echo "vcm_v = $&vcm_v"
echo "tail_v = $&tail_v"
echo "ma1_vds_v = $&ma1_vds_v"
echo "ma2_vds_v = $&ma2_vds_v"
.endc

.end
