* Multiplier core
.subckt tap_core gp gn wp wn vcm nbias pp pn vdd vss

* Converter 1 triode devices, four units each
XMT1a1 xa1 gp vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ 2.5 um2 a unit for offset, Vx0 near 73 mV at I0, L for the 2 nm length draw
XMT1a2 xa1 gp vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 2 of 4
XMT1a3 xa1 gp vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 3 of 4
XMT1a4 xa1 gp vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 4 of 4
XMT1b1 xb1 gn vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ as MT1a
XMT1b2 xb1 gn vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 2 of 4
XMT1b3 xb1 gn vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 3 of 4
XMT1b4 xb1 gn vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 4 of 4

* Converter 1 cascodes
XMC1a1 pp g1 xa1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ weak inversion holds Vx against the triode gds, narrower than 60u for the pp pole, L 0.5 for low DIBL
XMC1a2 pp g1 xa1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 2 of 4
XMC1a3 pp g1 xa1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 3 of 4
XMC1a4 pp g1 xa1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 4 of 4
XMC1b1 pn g1 xb1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ as MC1a
XMC1b2 pn g1 xb1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 2 of 4
XMC1b3 pn g1 xb1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 3 of 4
XMC1b4 pn g1 xb1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 4 of 4

* Converter 2 triode devices
XMT2a1 xa2 gp vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ as MT1a
XMT2a2 xa2 gp vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 2 of 4
XMT2a3 xa2 gp vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 3 of 4
XMT2a4 xa2 gp vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 4 of 4
XMT2b1 xb2 gn vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ as MT1a
XMT2b2 xb2 gn vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 2 of 4
XMT2b3 xb2 gn vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 3 of 4
XMT2b4 xb2 gn vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ unit 4 of 4

* Converter 2 cascodes, drains crossed so the converters subtract
XMC2a1 pn g2 xa2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ as MC1a
XMC2a2 pn g2 xa2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 2 of 4
XMC2a3 pn g2 xa2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 3 of 4
XMC2a4 pn g2 xa2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 4 of 4
XMC2b1 pp g2 xb2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ as MC1a
XMC2b2 pp g2 xb2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 2 of 4
XMC2b3 pp g2 xb2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 3 of 4
XMC2b4 pp g2 xb2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ unit 4 of 4

* Replica stacks, one core unit each
* Each diode-connected cascode settles where its triode unit carries the injected current,
* so g1 and g2 copy the replica Vx into the core at K = 4.
XMTR1 xr1 vcm vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ one triode unit, K = 4 keeps the weight path matched to the core
XMCR1 g1 g1 xr1 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ one cascode unit at the core's current density
XMTR2 xr2 vcm vss vss sg13_lv_nmos w=6.25u l=0.4u ng=1 $ as MTR1
XMCR2 g2 g2 xr2 vss sg13_lv_nmos w=48u l=0.5u ng=4 $ as MCR1

* Weight pair
XMW1a d1 wp s1 vss sg13_lv_nmos w=10u l=1u ng=8 $ narrow, so its compression at full weight offsets the replica's expansion (INL)
XMW1b d1 wp s1 vss sg13_lv_nmos w=10u l=1u ng=8 $ unit 2 of 2
XMW2a d2 wn s2 vss sg13_lv_nmos w=10u l=1u ng=8 $ as MW1a
XMW2b d2 wn s2 vss sg13_lv_nmos w=10u l=1u ng=8 $ unit 2 of 2

* Degeneration
XRS s1 s2 vss rppd w=1u l=16u b=0 $ 4.2 kohm, dI/I0 of 0.57 at full weight at tt, 0.47 to 0.67 over the corners

* Split tails, I0 = 4 iref each
XMN1a s1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ iref unit, long L for output resistance at Vds near 0.1 to 0.17 V
XMN1b s1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 2 of 8
XMN1c s1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 3 of 8
XMN1d s1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 4 of 8
XMN1e s1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 5 of 8
XMN1f s1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 6 of 8
XMN1g s1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 7 of 8
XMN1h s1 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 8 of 8
XMN2a s2 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ as MN1a
XMN2b s2 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 2 of 8
XMN2c s2 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 3 of 8
XMN2d s2 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 4 of 8
XMN2e s2 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 5 of 8
XMN2f s2 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 6 of 8
XMN2g s2 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 7 of 8
XMN2h s2 nbias vss vss sg13_lv_nmos w=40u l=2u ng=8 $ unit 8 of 8

* PMOS 1:1 mirrors into the replica stacks
XMPW1 d1 d1 vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ L 1 so the copy holds as g1 moves with vdd, wide for a low Vsg at 1.08 V
XMPR1 g1 d1 vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ as MPW1
XMPW2 d2 d2 vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ as MPW1
XMPR2 g2 d2 vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ as MPW1

* Weight-path decoupling
XCg1 g1 vss cap_cmim w=20u l=20u $ 0.6 pF holds g1 against the cascodes' Cgs
XCg2 g2 vss cap_cmim w=20u l=20u $ as XCg1

.ends tap_core
