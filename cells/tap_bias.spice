* Replica bias of the data common mode
.subckt tap_bias iref vcm vrg nbias vdd vss

* Reference branch, two stacked diodes
* The cascode gate sits one Vgs above nref, so the feed's bottom units copy the
* reference at its own Vds, whatever the PMOS diode leaves at their drain.
XMNC1 iref iref nref vss sg13_lv_nmos w=20u l=1u ng=4 $ cascode unit, 10 uA
XMNC2 iref iref nref vss sg13_lv_nmos w=20u l=1u ng=4 $ unit 2 of 2
XMNB1 nref nref vss vss sg13_lv_nmos w=40u l=2u ng=8 $ 10 uA unit in weak inversion, Vgs near the tails' Vds; 5 um fingers as the core's tails
XMNB2 nref nref vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 2 of 2

* nbias filter
XRNB nref nbias vss rppd w=0.5u l=10u b=0 $ 5.2 kohm, keeps iref noise and kicks off the tails

* Replica feed, 4 iref, cascoded so its drain voltage does not reach the copy
XMNR1 feed1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ iref unit as MNB1, 8 units for 80 uA
XMNR2 feed1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 2 of 8
XMNR3 feed1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 3 of 8
XMNR4 feed1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 4 of 8
XMNR5 feed1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 5 of 8
XMNR6 feed1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 6 of 8
XMNR7 feed1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 7 of 8
XMNR8 feed1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 8 of 8
XMNF1 pb iref feed1 vss sg13_lv_nmos w=20u l=1u ng=4 $ as MNC1, 8 units at its current density
XMNF2 pb iref feed1 vss sg13_lv_nmos w=20u l=1u ng=4 $ unit 2 of 8
XMNF3 pb iref feed1 vss sg13_lv_nmos w=20u l=1u ng=4 $ unit 3 of 8
XMNF4 pb iref feed1 vss sg13_lv_nmos w=20u l=1u ng=4 $ unit 4 of 8
XMNF5 pb iref feed1 vss sg13_lv_nmos w=20u l=1u ng=4 $ unit 5 of 8
XMNF6 pb iref feed1 vss sg13_lv_nmos w=20u l=1u ng=4 $ unit 6 of 8
XMNF7 pb iref feed1 vss sg13_lv_nmos w=20u l=1u ng=4 $ unit 7 of 8
XMNF8 pb iref feed1 vss sg13_lv_nmos w=20u l=1u ng=4 $ unit 8 of 8

* PMOS copy into the stack, interleaved units
XMPB1 pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ long L, within 2% over the 0.24 V of vdd that the copy sees; 80u/2u in 4 units
XMPB2 pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ unit 2 of 4
XMPB3 pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ unit 3 of 4
XMPB4 pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ unit 4 of 4
XMPT1 rtop pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ as XMPB1, 80u/2u in 4 units
XMPT2 rtop pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ unit 2 of 4
XMPT3 rtop pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ unit 3 of 4
XMPT4 rtop pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ unit 4 of 4

* Replica stack
* The wide diode runs in deep weak inversion, so D = Vov - Vx0 is set mostly by I RD.
XMD rtop rtop rd vss sg13_lv_nmos w=160u l=0.4u ng=32 $ deep weak inversion at 80 uA, so Vgs - Vt is small beside I RD
XRD rd rx vss rppd w=2u l=16u b=0 $ 2.1 kohm, D near 0.185 V and Vx0 near 73 mV at tt
XMR rx vrg vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ one core triode unit, so the bias replica runs at the core's current density

* OTA tail, 2 iref
XMA5a tail nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ iref unit as MNB1, 4 units for 40 uA
XMA5b tail nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 2 of 4
XMA5c tail nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 3 of 4
XMA5d tail nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 4 of 4

* OTA pair and load
* The inverting input takes vrg, not vcm, so a probe between the two opens every path of the loop.
XMA1a oa rtop tail vss sg13_lv_nmos w=20u l=2u ng=4 $ long L for a low threshold at a 0.5 V input, tail near 0.24 V; 40u/2u in 2 units
XMA1b oa rtop tail vss sg13_lv_nmos w=20u l=2u ng=4 $ unit 2 of 2
XMA2a vcm vrg tail vss sg13_lv_nmos w=20u l=2u ng=4 $ as XMA1a, 40u/2u in 2 units
XMA2b vcm vrg tail vss sg13_lv_nmos w=20u l=2u ng=4 $ unit 2 of 2
XMA3 oa oa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror load, Vsd headroom above vcm at 1.08 V
XMA4 vcm oa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ as XMA3

* vcm decoupling
XCvcm vcm vss cap_cmim w=30u l=30u $ 1.35 pF, dominant pole of the loop, 69 to 73 deg of margin
.ends tap_bias
