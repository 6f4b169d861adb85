* breakdown: the quantities that set the gain, at full weight
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

Vdd vdd 0 {vdd}

* data, 1 V differential
Vdp dsp 0 0 ac 0.5
Vdn dsn 0 0 ac -0.5

* weight +300 mV
Vwp wp 0 0.75
Vwn wn 0 0.45

Xdut dsp dsn wp wn outp outn vdd 0 tap_dut

.control
set num_threads=1

* operating point
op
let iref = 20u
let i_stack = @n.xdut.x1.xbias.xmd.nsg13_lv_nmos[ids]
let stack_ratio = i_stack/(4*iref)
let vx0 = v(xdut.x1.xbias.rx)
let vov = v(xdut.x1.vcm) - @n.xdut.x1.xbias.xmr.nsg13_lv_nmos[vth]
let d_v = vov - vx0
let i_rep1 = @n.xdut.x1.xcore.xmtr1.nsg13_lv_nmos[ids]
let i_rep2 = @n.xdut.x1.xcore.xmtr2.nsg13_lv_nmos[ids]
let i0 = (i_rep1 + i_rep2)/2
let i0_ratio = i0/i_stack
let steer = (i_rep1 - i_rep2)/(i_rep1 + i_rep2)
let dvx_core_mv = 1000*(v(xdut.x1.xcore.xa1) - v(xdut.x1.xcore.xa2))
let dvx_rep_mv = 1000*(v(xdut.x1.xcore.xr1) - v(xdut.x1.xcore.xr2))
let gm_c1 = @n.xdut.x1.xcore.xmc1a1.nsg13_lv_nmos[gm]
let gds_t1 = @n.xdut.x1.xcore.xmt1a1.nsg13_lv_nmos[gds]
let gm_c2 = @n.xdut.x1.xcore.xmc2a1.nsg13_lv_nmos[gm]
let gds_t2 = @n.xdut.x1.xcore.xmt2a1.nsg13_lv_nmos[gds]
let a_cas1 = gm_c1/(gm_c1 + gds_t1)
let a_cas2 = gm_c2/(gm_c2 + gds_t2)
let i_side_ma = 1000*(@n.xdut.x1.xcore.xmc1a1.nsg13_lv_nmos[ids] + @n.xdut.x1.xcore.xmc2b1.nsg13_lv_nmos[ids])*4
let ocm = (v(outp) + v(outn))/2
let vcm = v(xdut.x1.vcm)
let feed_drain = v(xdut.x1.xbias.pb)
let feed_ratio = 8*@n.xdut.x1.xbias.xmnf1.nsg13_lv_nmos[ids]/(4*iref)
let ref_vds = v(xdut.x1.xbias.nref)
let feed_vds = v(xdut.x1.xbias.feed1)
let tail_vds = v(xdut.x1.xcore.s2)
let tail_ratio = 4*(@n.xdut.x1.xcore.xmn1a.nsg13_lv_nmos[ids] + @n.xdut.x1.xcore.xmn2a.nsg13_lv_nmos[ids])/(4*iref)
let copy_ratio = @n.xdut.x1.xcore.xmpr1.nsg13_lv_pmos[ids]/@n.xdut.x1.xcore.xmpw1.nsg13_lv_pmos[ids]
echo "vcm_v = $&vcm"
echo "stack_ratio = $&stack_ratio"
echo "i0_ratio = $&i0_ratio"
echo "vov_v = $&vov"
echo "vx0_v = $&vx0"
echo "d_v = $&d_v"
echo "steer = $&steer"
echo "dvx_core_mv = $&dvx_core_mv"
echo "dvx_rep_mv = $&dvx_rep_mv"
echo "a_cas1 = $&a_cas1"
echo "a_cas2 = $&a_cas2"
echo "i_side_ma = $&i_side_ma"
echo "ocm_v = $&ocm"
echo "feed_drain_v = $&feed_drain"
echo "feed_ratio = $&feed_ratio"
echo "ref_vds_v = $&ref_vds"
echo "feed_vds_v = $&feed_vds"
echo "tail_vds_v = $&tail_vds"
echo "tail_ratio = $&tail_ratio"
echo "copy_ratio = $&copy_ratio"

* input divider and gain at 10 MHz
ac lin 1 10meg 10meg
let a_in = mag(v(xdut.x1.gp) - v(xdut.x1.gn))/mag(v(xdut.dinp) - v(xdut.dinn))
let gain = mag(v(outp) - v(outn))
echo "a_in = $&a_in"
echo "gain_vv = $&gain"
.endc
.end
