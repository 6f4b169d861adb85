* Replica bias of the data common mode
.subckt tap_bias iref vcm vrg nbias vdd vss

* Reference diode
XMNB1 iref iref vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 10 uA unit, long L so the tails copy it at low Vds
XMNB2 iref iref vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 2 of 2

* nbias filter
XRNB iref nbias vss rppd w=0.5u l=10u b=0 $ 5.2 kohm, keeps iref noise and kicks off the tails

* Replica feed, I0 = 4 iref
XMNR1 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ iref unit, 8 units for 80 uA
XMNR2 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 2 of 8
XMNR3 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 3 of 8
XMNR4 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 4 of 8
XMNR5 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 5 of 8
XMNR6 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 6 of 8
XMNR7 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 7 of 8
XMNR8 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 8 of 8
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ 1:1 PMOS mirror into the stack top
XMPT rtop pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ as XMPB

* Replica stack
* The wide diode runs near threshold, so D = Vov - Vx0 is set mostly by RD.
XMD rtop rtop rd vss sg13_lv_nmos w=40u l=0.34u ng=8 $ weak inversion at 80 uA, L of the triode so the thresholds track
XRD rd rx vss rppd w=2u l=11u b=0 $ 1.46 kohm, D near 0.2 V and Vx0 near 65 mV at tt
XMR rx vrg vss vss sg13_lv_nmos w=6.75u l=0.34u ng=1 $ one core triode unit at the core's current density

* OTA tail, 2 iref
XMA5a tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ iref unit, 4 units for 40 uA
XMA5b tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 2 of 4
XMA5c tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 3 of 4
XMA5d tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ unit 4 of 4

* OTA pair and load
* The inverting input takes vrg, not vcm, so a probe between the two opens every path of the loop.
XMA1 oa rtop tail vss sg13_lv_nmos w=10u l=1u ng=2 $ long L for a low threshold at a 0.56 V input, tail near 0.2 V
XMA2 vcm vrg tail vss sg13_lv_nmos w=10u l=1u ng=2 $ as XMA1
XMA3 oa oa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror load, Vsd headroom above vcm at 1.08 V
XMA4 vcm oa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ as XMA3

* vcm decoupling
XCvcm vcm vss cap_cmim w=30u l=30u $ 1.35 pF, dominant pole of the loop, 88 deg of margin

* Estimated wire load
XCwvcm vcm vss cparasitic c=20f
.ends tap_bias
