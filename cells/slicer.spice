* Clocked slicer with reference pair

.subckt slicer inp inn refp refn ck q qb vdd vss

* Clock inverters
XMCK1N ckn ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ the first stage's tail and resets, near 25 fF in 30 ps
XMCK1P ckn ck vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 $ twice the NMOS for an even edge
XMCK2N ckd ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ releases the latch precharge one inverter after the tail turns on
XMCK2P ckd ckn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS

* First stage tail
XMT tail ckn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ about 0.1 V drop at the start of evaluation
XMTB tail vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ always on, so the tail and fp start part way up

* Signal pair
XMIP fp inp tail vdd sg13_lv_pmos w=8u l=0.2u ng=4 $ 1.6 um2, 1.7 mV sigma a device, gm/ID near 10 at the 0.35 V input
XMIN fn inn tail vdd sg13_lv_pmos w=8u l=0.2u ng=4 $ as XMIP

* Reference pair, crossed so that it subtracts
XMRP fn refp tail vdd sg13_lv_pmos w=8u l=0.2u ng=4 $ as XMIP, so the threshold equals refp - refn
XMRN fp refn tail vdd sg13_lv_pmos w=8u l=0.2u ng=4 $ as XMIP

* First stage reset to vss while ck is low
XMRFP fp ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears fp within the low phase
XMRFN fn ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMRFP

* Latch, precharged to vdd while ck is low and pulled down from fp and fn
XMSP yp fp vss vss sg13_lv_nmos w=6u l=0.2u ng=3 $ off until fp passes Vt, so no tail switch; L 0.3 for offset
XMSN yn fn vss vss sg13_lv_nmos w=6u l=0.2u ng=3 $ as XMSP
XMLNP outp outn yp vss sg13_lv_nmos w=4u l=0.2u ng=2 $ cross-coupled NMOS, L 0.2 for offset
XMLNN outn outp yn vss sg13_lv_nmos w=4u l=0.2u ng=2 $ as XMLNP
XMLP outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ cross-coupled PMOS
XMLN outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMLP
XMPOP outp ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ precharge, back at vdd before the next edge at ss_hot
XMPON outn ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMPOP

* Output inverters
XMIPN outpb outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XMIPP outpb outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
XMINN outnb outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMIPN
XMINP outnb outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMIPP

* Output drivers, q pulled up while outn is low and down while outp is low
XMQP q outn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ 10 fF pin load within 30 ps
XMQN q outpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half the PMOS
XMBP qb outp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ as XMQP
XMBN qb outnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as XMQN

* Keeper, holds q and qb while the latch is in reset
XMKQN q qb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak, the drivers are about 30 times stronger
XMKQP q qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ as XMKQN
XMKBN qb q vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ as XMKQN
XMKBP qb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ as XMKQN

.ends slicer
