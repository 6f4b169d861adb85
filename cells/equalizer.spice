* Adaptive three-tap equalizer
.subckt equalizer dinp dinn clk_in ck d e
+ pre5 pre4 pre3 pre2 pre1 pre0 post5 post4 post3 post2 post1 post0
+ lev5 lev4 lev3 lev2 lev1 lev0
+ iref_hold0 iref_hold1 iref_hold2 iref_tap_pre iref_tap_main iref_tap_post
+ iref_dac_pre iref_dac_main iref_dac_post iref_sum iref_level
+ op on vdd vss

* Bit clock
Xclock clk_in ck ckb vdd vss clock_buffer

* Hold sections, all stepping on the rising edge of ck
Xhold0 dinp dinn ck ckb iref_hold0 h0p h0n vdd vss hold_section
Xhold1 h0p h0n ck ckb iref_hold1 h1p h1n vdd vss hold_section
Xhold2 h1p h1n ck ckb iref_hold2 h2p h2n vdd vss hold_section

* Pre tap on x(n+1), 1:3 output
Xinput_pre h0p h0n vcm_pre gp_pre gn_pre vss tap_input
Xcore_pre gp_pre gn_pre wp_pre wn_pre vcm_pre nbias_pre pp_pre pn_pre vdd vss tap_core
Xbias_pre iref_tap_pre vcm_pre vcm_pre nbias_pre vdd vss tap_bias
Xmirror_pre pp_pre pn_pre op on vdd vss mirror_side

* Main tap on x(n), 1:1 output
Xinput_main h1p h1n vcm_main gp_main gn_main vss tap_input
Xcore_main gp_main gn_main wp_main wn_main vcm_main nbias_main pp_main pn_main vdd vss tap_core
Xbias_main iref_tap_main vcm_main vcm_main nbias_main vdd vss tap_bias
Xmirror_main pp_main pn_main op on vdd vss mirror_main

* Post tap on x(n-1), 1:3 output
Xinput_post h2p h2n vcm_post gp_post gn_post vss tap_input
Xcore_post gp_post gn_post wp_post wn_post vcm_post nbias_post pp_post pn_post vdd vss tap_core
Xbias_post iref_tap_post vcm_post vcm_post nbias_post vdd vss tap_bias
Xmirror_post pp_post pn_post op on vdd vss mirror_side

* Weight DACs; the main tap's code is tied to +31 (011111)
Xdac_pre pre5 pre4 pre3 pre2 pre1 pre0 iref_dac_pre wp_pre wn_pre vdd vss weight_dac
Xdac_main vss vdd vdd vdd vdd vdd iref_dac_main wp_main wn_main vdd vss weight_dac
Xdac_post post5 post4 post3 post2 post1 post0 iref_dac_post wp_post wn_post vdd vss weight_dac

* Summing node load and its common-mode loop to vref
Xsum op on iref_sum vref bleed bleed vdd vss sum_load

* Slicers: data at zero, error at +dLev
Xlevel lev5 lev4 lev3 lev2 lev1 lev0 iref_level vref refp refn vdd vss level_dac
Xdata op on vref vref ck d db vdd vss slicer
Xerror op on refp refn ck e eb vdd vss slicer
.ends equalizer
