* Master-slave hold section
.subckt hold_section inp inn ck ckb iref outp outn vdd vss

* Bias from iref
XMNI iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 20 uA diode, 4 um fingers as the sinks
XMNP pbias iref vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 20 uA into the PMOS diode
XMPD pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ 20 uA diode, 4 um fingers as the output sources

* Master switches, tracking while ck is low
XMSP inp ck hold1p vdd sg13_lv_pmos w=8u l=0.2u ng=4 $ L 0.2 has a lower threshold than 0.13, so 0.2 V of overdrive at ss_cold
XMSN inn ck hold1n vdd sg13_lv_pmos w=8u l=0.2u ng=4 $ as XMSP
XMDP hold1p ckb hold1p vdd sg13_lv_pmos w=4u l=0.2u ng=1 $ half-size dummy takes back the channel charge
XMDN hold1n ckb hold1n vdd sg13_lv_pmos w=4u l=0.2u ng=1 $ as XMDP

* Master hold capacitors
XC1P hold1p vss cap_cmim w=3.6u l=3.6u $ 20 fF, small because it kicks the previous section when tracking starts
XC1N hold1n vss cap_cmim w=3.6u l=3.6u $ as XC1P

* Master buffers
* These NMOS followers sit in an isolation box with the body on the source, which removes the body effect.
XMF1P vdd hold1p midp midp sg13_lv_nmos w=8u l=0.2u ng=2 $ Vgs close to the output follower's Vsg, so the common mode passes through
XMF1N vdd hold1n midn midn sg13_lv_nmos w=8u l=0.2u ng=2 $ as XMF1P
XMI1P midp iref vss vss sg13_lv_nmos w=80u l=1u ng=20 $ 200 uA, saturated down to 0.2 V
XMI1N midn iref vss vss sg13_lv_nmos w=80u l=1u ng=20 $ as XMI1P

* Master buffer gain restore
* The cross-coupled pair is a negative differential conductance that cancels the followers' and sinks' output conductance.
XMXP1 midp midn xtail1 xtail1 sg13_lv_pmos w=2u l=0.5u ng=1 $ gm well below the follower's, so the pair cannot latch
XMXP2 midn midp xtail1 xtail1 sg13_lv_pmos w=2u l=0.5u ng=1 $ as XMXP1
XMXT1 xtail1 pbias vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 $ 30 uA tail

* Slave switches, tracking while ck is high
XMTP midp ck hold2p vss sg13_lv_nmos w=6u l=0.2u ng=3 $ as XMSP
XMTN midn ck hold2n vss sg13_lv_nmos w=6u l=0.2u ng=3 $ as XMSP
XMEP hold2p ckb hold2p vss sg13_lv_nmos w=3u l=0.2u ng=1 $ half-size dummy
XMEN hold2n ckb hold2n vss sg13_lv_nmos w=3u l=0.2u ng=1 $ as XMEP

* Slave hold capacitors
XC2P hold2p vss cap_cmim w=4.4u l=4.4u $ 30 fF, larger ones leave the track incomplete at 200 uA
XC2N hold2n vss cap_cmim w=4.4u l=4.4u $ as XC2P

* Output buffers
XMF2P vss hold2p outp outp sg13_lv_pmos w=56u l=0.13u ng=14 $ own n-well on the source, L 0.13 keeps the gate load on the master buffer low
XMF2N vss hold2n outn outn sg13_lv_pmos w=56u l=0.13u ng=14 $ as XMF2P
XMI2P outp pbias vdd vdd sg13_lv_pmos w=72u l=0.3u ng=18 $ 360 uA into the tap's 0.2 pF
XMI2N outn pbias vdd vdd sg13_lv_pmos w=72u l=0.3u ng=18 $ as XMI2P

* Output buffer gain restore
XMXN1 outp outn xtail2 vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMXP1
XMXN2 outn outp xtail2 vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMXP1
XMXT2 xtail2 iref vss vss sg13_lv_nmos w=9u l=1u ng=2 $ 22 uA tail
.ends hold_section
