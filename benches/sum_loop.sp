* sum_loop: node common-mode loop gain by Tian's method

* Supply, bias and reference
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Vref vref 0 0.35

* Output mirrors and the node load, the loop opened between vctl and the bleed gates vbl
Xmain ppm pnm op on vdd 0 mirror_main
Xpre ppa pna op on vdd 0 mirror_side
Xpost ppb pnb op on vdd 0 mirror_side
Xload op on iref vref vctl vbl vdd 0 sum_load

* Core drains, 0.7 mA each
Imainp ppm 0 0.7m
Imainn pnm 0 0.7m
Iprep ppa 0 0.7m
Ipren pna 0 0.7m
Ipostp ppb 0 0.7m
Ipostn pnb 0 0.7m
Cmainp ppm 0 100f
Cmainn pnm 0 100f
Cprep ppa 0 100f
Cpren pna 0 100f
Cpostp ppb 0 100f
Cpostn pnb 0 100f

* Data and error slicers on the node, the clock held low (the slicers in reset, their tails off
* but for the always-on device) and the error slicer's references at vref
Vck ck 0 0
Xdata op on vref vref ck dq dqb vdd 0 slicer
Xerror op on vref vref ck eq eqb vdd 0 slicer
Cdq dq 0 5f
Cdqb dqb 0 5f
Ceq eq 0 5f
Ceqb eqb 0 5f

* Tian probe: series voltage source and shunt current source, no DC
Vtian vbl vctl dc 0 ac 1
Itian 0 vbl dc 0 ac 0

.control
set num_threads=1

* Loop operating point
op
let node_cm = (v(op) + v(on))/2
let bleed_gate = v(vbl)
let sense_cm = v(xload.cm)
let amp_tail = v(xload.tail)
echo "cm_v = $&node_cm"
echo "vbl_v = $&bleed_gate"
echo "sense_v = $&sense_cm"
echo "tail_v = $&amp_tail"

save vctl vbl vtian#branch

* Voltage injection, then current injection
ac dec 20 10 10g
alter vtian acmag = 0
alter itian acmag = 1
ac dec 20 10 10g

let tian_vdrv = ac1.v(vctl) + 0
let tian_vload = ac1.v(vbl) + 0
let tian_iprobe = ac2.i(vtian) + 0
write sum_loop.raw tian_vdrv tian_vload tian_iprobe
.endc
.end
