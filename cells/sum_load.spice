* Summing node load and common-mode loop

.subckt sum_load op on iref vref vctl vbl vdd vss

* Load p, two strings of two units
XRLP1 op midp1 vss rppd w=4u l=7.3u b=0 $ 490 ohm in all, as the released tap mirror's load
XRLP2 midp1 vss vss rppd w=4u l=7.3u b=0 $ four units for 0.15% sigma
XRLP3 op midp2 vss rppd w=4u l=7.3u b=0 $ four units for 0.15% sigma
XRLP4 midp2 vss vss rppd w=4u l=7.3u b=0 $ four units for 0.15% sigma

* Load n, two strings of two units
XRLN1 on midn1 vss rppd w=4u l=7.3u b=0 $ as XRLP1
XRLN2 midn1 vss vss rppd w=4u l=7.3u b=0 $ four units for 0.15% sigma
XRLN3 on midn2 vss rppd w=4u l=7.3u b=0 $ four units for 0.15% sigma
XRLN4 midn2 vss vss rppd w=4u l=7.3u b=0 $ four units for 0.15% sigma

* Bleed p
XMBP1 op vbl sbp vss sg13_lv_nmos w=12u l=0.5u ng=4 $ unit 1 of 4, 48u in all for about 50 fF on the node
XMBP2 op vbl sbp vss sg13_lv_nmos w=12u l=0.5u ng=4 $ unit 2 of 4
XMBP3 op vbl sbp vss sg13_lv_nmos w=12u l=0.5u ng=4 $ unit 3 of 4
XMBP4 op vbl sbp vss sg13_lv_nmos w=12u l=0.5u ng=4 $ unit 4 of 4
XRBP sbp vss vss rppd w=4u l=2u b=0 $ 150 ohm, 70 mV of degeneration lifts the bleed's output resistance to about 7 kohm

* Bleed n
XMBN1 on vbl sbn vss sg13_lv_nmos w=12u l=0.5u ng=4 $ as XMBP1
XMBN2 on vbl sbn vss sg13_lv_nmos w=12u l=0.5u ng=4 $ unit 2 of 4
XMBN3 on vbl sbn vss sg13_lv_nmos w=12u l=0.5u ng=4 $ unit 3 of 4
XMBN4 on vbl sbn vss sg13_lv_nmos w=12u l=0.5u ng=4 $ unit 4 of 4
XRBN sbn vss vss rppd w=4u l=2u b=0 $ as XRBP

* Common-mode sense
XRSP op cm vss rhigh w=0.5u l=34u b=0 $ 100 kohm, 0.5% of the differential gain
XRSN on cm vss rhigh w=0.5u l=34u b=0 $ as XRSP

* Bias from iref
XMNB1 iref iref vss vss sg13_lv_nmos w=3u l=2u ng=1 $ 5 uA unit, 4 units take iref
XMNB2 iref iref vss vss sg13_lv_nmos w=3u l=2u ng=1 $ unit 2 of 4
XMNB3 iref iref vss vss sg13_lv_nmos w=3u l=2u ng=1 $ unit 3 of 4
XMNB4 iref iref vss vss sg13_lv_nmos w=3u l=2u ng=1 $ unit 4 of 4
XMNS pbias iref vss vss sg13_lv_nmos w=3u l=2u ng=1 $ one unit, iref/4
XMPB pbias pbias vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ low Vdsat for tail headroom at 1.08 V
XMPT tail pbias vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ as XMPB, 5 uA tail

* Amplifier pair and load
* The pair sits in its own well with the body on the tail, to keep its inputs near 0.35 V at ss_cold.
* The output vctl reaches the bleed gates vbl only through the parent's wire, so a probe there opens the loop.
XMA1 oa cm tail tail sg13_lv_pmos w=8u l=0.5u ng=2 $ gm/ID near 20
XMA2 vctl vref tail tail sg13_lv_pmos w=8u l=0.5u ng=2 $ as XMA1
XMA3 oa oa vss vss sg13_lv_nmos w=2u l=2u ng=1 $ mirror load, long L for gain
XMA4 vctl oa vss vss sg13_lv_nmos w=2u l=2u ng=1 $ as XMA3

* Loop compensation
XCC vbl vss cap_cmim w=20u l=20u $ dominant pole with the bleed gates

.ends sum_load
