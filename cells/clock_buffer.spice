* Bit clock buffer
.subckt clock_buffer clk_in ck ckb vdd vss

* True path, two inverters
XMA1N a1 clk_in vss vss sg13_lv_nmos w=18u l=0.13u ng=9 $ fanout near 3 into the ck driver
XMA1P a1 clk_in vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20
XMA2N ck a1 vss vss sg13_lv_nmos w=56u l=0.13u ng=28 $ ck also carries both slicers
XMA2P ck a1 vdd vdd sg13_lv_pmos w=108u l=0.13u ng=36

* Complement path, a pass gate in place of the first inverter
XMGN clk_in vdd b1 vss sg13_lv_nmos w=12u l=0.13u ng=6 $ delay matched to XMA1 so that ck and ckb cross together
XMGP clk_in vss b1 vdd sg13_lv_pmos w=24u l=0.13u ng=12 $ as XMGN
XMB1N ckb b1 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ smaller than XMA2, ckb has no slicer load
XMB1P ckb b1 vdd vdd sg13_lv_pmos w=84u l=0.13u ng=28

* Cross-coupled pair, pulls the two crossings together
XMXN1 ckb ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMXP1 ckb ck vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMXN2 ck ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMXP2 ck ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends clock_buffer
