* tap_bias: replica bias of the data common mode
.subckt tap_bias iref vcm vrg nbias vdd vss

* iref diode, long L so the tails copy it at low Vds
XMNB1 iref iref vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNB2 iref iref vss vss sg13_lv_nmos w=10u l=1u ng=2

* nbias filter, keeps iref noise off the tails
XRNB iref nbias vss rppd w=0.5u l=10u b=0

* I0 = 4 iref for the replica stack
XMNR1 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNR2 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNR3 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNR4 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNR5 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNR6 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNR7 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNR8 pb nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMPT rtop pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* replica stack: diode, RD, triode unit at the replica gate
XMD rtop rtop rd vss sg13_lv_nmos w=40u l=0.34u ng=8
XRD rd rx vss rppd w=2u l=11u b=0
XMR rx vrg vss vss sg13_lv_nmos w=6.75u l=0.34u ng=1

* OTA tail, 2 iref
XMA5a tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMA5b tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMA5c tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
XMA5d tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2

* OTA pair, long L for a low threshold at a 0.6 V input
XMA1 oa rtop tail vss sg13_lv_nmos w=10u l=1u ng=2
XMA2 vcm vrg tail vss sg13_lv_nmos w=10u l=1u ng=2
XMA3 oa oa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMA4 vcm oa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* vcm decoupling, the loop's dominant pole
XCvcm vcm vss cap_cmim w=30u l=30u

* wire load
XCwvcm vcm vss cparasitic c=20f
.ends tap_bias
