* Error level DAC and reference

.subckt level_dac code5 code4 code3 code2 code1 code0 iref vref refp refn vdd vss

* Reference current, iref copied 1:1 into the PMOS diode
XMNR iref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 20 uA at gm/ID near 10, as the weight DAC
XMNM pref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 $ as XMNR, 20 uA into pref
XMPR pref pref vdd vdd sg13_lv_pmos w=32u l=2u ng=32 $ 32 units of 1u/2u, so Iu = iref/32 = 0.625 uA at gm/ID near 10

* Unit array, bit k as 2^k units
XMU0 x0 pref vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ unit, 2 um2 for 1.6% sigma
XMU1 x1 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=2 $ 2 units
XMU2 x2 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=4 $ 4 units
XMU3 x3 pref vdd vdd sg13_lv_pmos w=8u l=2u ng=8 $ 8 units
XMU4 x4 pref vdd vdd sg13_lv_pmos w=16u l=2u ng=16 $ 16 units
XMU5 x5 pref vdd vdd sg13_lv_pmos w=32u l=2u ng=32 $ 32 units
XMUF xf pref vdd vdd sg13_lv_pmos w=63u l=2u ng=63 $ 63 units into refp, which puts code 0 at zero

* Switch pairs, refp side on while the bit is 1
XMSP0 refp n0 x0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ near minimum, 0.625 uA
XMSN0 refn b0 x0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as XMSP0
XMSP1 refp n1 x1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as XMSP0
XMSN1 refn b1 x1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as XMSP0
XMSP2 refp n2 x2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as XMSP0
XMSN2 refn b2 x2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as XMSP0
XMSP3 refp n3 x3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ width with the bit's current from here on
XMSN3 refn b3 x3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as XMSP3
XMSP4 refp n4 x4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as XMSP3
XMSN4 refn b4 x4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as XMSP3
XMSP5 refp n5 x5 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ as XMSP3
XMSN5 refn b5 x5 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ as XMSP3
XMSF refp vss xf vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 $ always on, so the fixed units see a switch drop too

* Switch drivers, nk the inverted bit and bk the bit again
XMDN0 n0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverter
XMDP0 n0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
XMBN0 b0 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMBP0 b0 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMDN1 n1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP1 n1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMBN1 b1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMBP1 b1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMDN2 n2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP2 n2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMBN2 b2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMBP2 b2 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMDN3 n3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP3 n3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMBN3 b3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMBP3 b3 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMDN4 n4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP4 n4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMBN4 b4 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMBP4 b4 n4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMDN5 n5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMDP5 n5 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0
XMBN5 b5 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMDN0
XMBP5 b5 n5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMDP0

* Load, RL per side to m and RM from m to vss
XRLP refp m vss rppd w=1u l=14u b=0 $ RL 4 kohm, with the divider 3.2 kohm a side: 2 Iu x 3.2 kohm = 4 mV a code
XRLN refn m vss rppd w=1u l=14u b=0 $ as XRLP, drawn beside it for the pair's match
XRM m vss vss rppd w=2u l=17u b=0 $ RM 2.44 kohm: 126 Iu RM + 63 Iu RL = 0.35 V common mode

* Divider for vref, which is exactly the common mode of refp and refn
XRDP refp vref vss rppd w=0.5u l=28.4u b=0 $ 16 kohm, four times RL so the code step stays near RL
XRDN vref refn vss rppd w=0.5u l=28.4u b=0 $ as XRDP

* Decoupling against the slicers' kick
XCP refp vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, 1.6 ns with 3.2 kohm, settles a full-scale step in 8 ns
XCN refn vss cap_cmim w=18.3u l=18.3u $ as XCP
XCV vref vss cap_cmim w=25.8u l=25.8u $ 1 pF, holds vref against the data slicer's kick

.ends level_dac
