* Weight DAC

* Binary-weighted PMOS current steering into an rppd load pair. The two's-complement code c
* (-31 to +31) becomes offset binary u = c + 32 when its sign bit is inverted. Bit k steers 2^k
* units of Iu to wp when u_k is 1 and to wn otherwise, and one fixed unit always feeds wn, so
*   v(wp) - v(wn) = 2 c Iu RL          +31 and -31 equal and opposite, 62 Iu RL = 0.35 V at tt
*   common mode   = 32 Iu RL + 64 Iu RM   0.60 V at tt, with no step at any code
* Iu is copied from iref, so both figures follow the rppd sheet (234 to 286 ohm/sq at the res
* corners, +170 ppm/K): full scale 0.34 to 0.41 V and common mode 0.57 to 0.70 V over the five
* corners. The common mode is highest with wcs rppd, where the ss corners want the most headroom
* under the tap's weight pair. End-point INL stays within 0.15 LSB on the schematic.
* A resistor string with two 64-leaf switch trees would also drive the tap's gate load, but costs
* some 500 transistors. Here the steps that could go against the code are the bit carries, where
* wp and wn sit close together so every unit sees the same drain voltage, and the 96 units of
* 8 um2 (sigma(I)/I near 1.4% at gm/ID 10) keep the sign-bit carry within 0.06 LSB (one sigma).
* Settling to half an LSB takes under 10 ns against the 25.6 ns update period.

.subckt weight_dac code5 code4 code3 code2 code1 code0 iref wp wn vdd vss

* Reference: iref into an NMOS diode, copied 1:4 into the PMOS diode of the unit array
XMNR iref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 20 uA at gm/ID near 10, L 2 for the copy to hold over 0.2 V of Vds
XMNM pref iref vss vss sg13_lv_nmos w=32u l=2u ng=8 $ four of XMNR, 80 uA

* PMOS diode, 32 units of the array: Iu = 4 iref / 32 = 2.5 uA. Its 0.8 mS holds pref against
* the kick of the switch nodes through the units' Cgd, with a time constant near 8 ns
XMPR1 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ array unit 4u/2u at gm/ID near 10 (vdsat 0.18 V, headroom at 1.08 V), 8 um2 for 1.4% sigma
XMPR2 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 2 of 32
XMPR3 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 3 of 32
XMPR4 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 4 of 32
XMPR5 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 5 of 32
XMPR6 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 6 of 32
XMPR7 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 7 of 32
XMPR8 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 8 of 32
XMPR9 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 9 of 32
XMPR10 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 10 of 32
XMPR11 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 11 of 32
XMPR12 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 12 of 32
XMPR13 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 13 of 32
XMPR14 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 14 of 32
XMPR15 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 15 of 32
XMPR16 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 16 of 32
XMPR17 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 17 of 32
XMPR18 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 18 of 32
XMPR19 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 19 of 32
XMPR20 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 20 of 32
XMPR21 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 21 of 32
XMPR22 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 22 of 32
XMPR23 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 23 of 32
XMPR24 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 24 of 32
XMPR25 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 25 of 32
XMPR26 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 26 of 32
XMPR27 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 27 of 32
XMPR28 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 28 of 32
XMPR29 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 29 of 32
XMPR30 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 30 of 32
XMPR31 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 31 of 32
XMPR32 pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 32 of 32

* Unit array: bit k has 2^k units into its switch node xk; one fixed unit into xf
XMU0_1 x0 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ as XMPR1, binary weight
XMU1_1 x1 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ as XMPR1, binary weight
XMU1_2 x1 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 2 of 2
XMU2_1 x2 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ as XMPR1, binary weight
XMU2_2 x2 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 2 of 4
XMU2_3 x2 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 3 of 4
XMU2_4 x2 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 4 of 4
XMU3_1 x3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ as XMPR1, binary weight
XMU3_2 x3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 2 of 8
XMU3_3 x3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 3 of 8
XMU3_4 x3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 4 of 8
XMU3_5 x3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 5 of 8
XMU3_6 x3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 6 of 8
XMU3_7 x3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 7 of 8
XMU3_8 x3 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 8 of 8
XMU4_1 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ as XMPR1, binary weight
XMU4_2 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 2 of 16
XMU4_3 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 3 of 16
XMU4_4 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 4 of 16
XMU4_5 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 5 of 16
XMU4_6 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 6 of 16
XMU4_7 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 7 of 16
XMU4_8 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 8 of 16
XMU4_9 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 9 of 16
XMU4_10 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 10 of 16
XMU4_11 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 11 of 16
XMU4_12 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 12 of 16
XMU4_13 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 13 of 16
XMU4_14 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 14 of 16
XMU4_15 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 15 of 16
XMU4_16 x4 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 16 of 16
XMU5_1 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ as XMPR1, binary weight
XMU5_2 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 2 of 32
XMU5_3 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 3 of 32
XMU5_4 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 4 of 32
XMU5_5 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 5 of 32
XMU5_6 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 6 of 32
XMU5_7 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 7 of 32
XMU5_8 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 8 of 32
XMU5_9 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 9 of 32
XMU5_10 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 10 of 32
XMU5_11 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 11 of 32
XMU5_12 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 12 of 32
XMU5_13 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 13 of 32
XMU5_14 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 14 of 32
XMU5_15 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 15 of 32
XMU5_16 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 16 of 32
XMU5_17 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 17 of 32
XMU5_18 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 18 of 32
XMU5_19 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 19 of 32
XMU5_20 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 20 of 32
XMU5_21 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 21 of 32
XMU5_22 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 22 of 32
XMU5_23 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 23 of 32
XMU5_24 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 24 of 32
XMU5_25 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 25 of 32
XMU5_26 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 26 of 32
XMU5_27 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 27 of 32
XMU5_28 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 28 of 32
XMU5_29 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 29 of 32
XMU5_30 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 30 of 32
XMU5_31 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 31 of 32
XMU5_32 x5 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ unit 32 of 32
XMUF xf pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ fixed unit to wn, so the ends are symmetric

* Switch pairs, width in proportion to the bit's current, so every switch node sits at the same
* drop above its output and the units of all bits see the same drain voltage
XMSP0 wp n0 x0 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 $ min L for speed, 0.25 um per 2.5 uA: 50 mV drop on the high output at tt
XMSN0 wn b0 x0 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 $ as XMSP0
XMSP1 wp n1 x1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMSP0, scaled with the bit's current
XMSN1 wn b1 x1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMSP1
XMSP2 wp n2 x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMSP0, scaled with the bit's current
XMSN2 wn b2 x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMSP2
XMSP3 wp n3 x3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMSP0, scaled with the bit's current
XMSN3 wn b3 x3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMSP3
XMSP4 wp n4 x4 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ as XMSP0, scaled with the bit's current
XMSN4 wn b4 x4 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ as XMSP4
XMSP5 wp b5 x5 vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ as XMSP0, scaled with the bit's current
XMSN5 wn n5 x5 vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ as XMSP5
XMSF wn vss xf vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 $ always on, as XMSP0, so the fixed unit sees bit 0's drop

* Switch drivers: nk is the inverse of the code bit, bk the bit again; the sign bit's switches
* take them the other way round, which inverts it into offset binary
XMDN0 n0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverter, the switch gates are under 10 fF
XMDP0 n0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for an even edge
XMBN0 b0 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMBP0 b0 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMDN1 n1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP1 n1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for an even edge
XMBN1 b1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN1
XMBP1 b1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP1
XMDN2 n2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP2 n2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for an even edge
XMBN2 b2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN2
XMBP2 b2 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP2
XMDN3 n3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP3 n3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for an even edge
XMBN3 b3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN3
XMBP3 b3 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP3
XMDN4 n4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP4 n4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for an even edge
XMBN4 b4 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN4
XMBP4 b4 n4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP4
XMDN5 n5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP5 n5 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for an even edge
XMBN5 b5 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN5
XMBP5 b5 n5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP5

* Load: RL per side to m, RM from m to vss
XRLP wp m vss rppd w=1u l=7.95u b=0 $ RL 2.26 kohm: 62 Iu RL = 0.35 V full scale at tt
XRLN wn m vss rppd w=1u l=7.95u b=0 $ as XRLP, drawn beside it for the pair's match
XRM m vss vss rppd w=2u l=18.5u b=0 $ RM 2.6 kohm: 64 Iu RM + 32 Iu RL = 0.6 V common mode at tt

.ends weight_dac
