* equalizer: the whole equalizer on fibre-distorted PRBS7 with the LMS logic live in d_cosim
.include $ROOT/cells/equalizer.spice

Vdd vdd 0 {vdd}
.csparam supply = {vdd}
.csparam time_step = {step}
.csparam stop_time = {stop}

* Data through 100 ohm a side around the hold sections' input common mode
Vdatacm datacm 0 {data_cm}
Rdp datap_src dinp 100
Rdn datan_src dinn 100

* Bit clock through 50 ohm with 50 ps edges
Vclk clk_src 0 PULSE(0 {vdd} {clock_start} 50p 50p 350p 800p)
Rclk clk_src clk_in 50

* Reference currents, one a block
Ihold0 vdd iref_hold0 20u
Ihold1 vdd iref_hold1 20u
Ihold2 vdd iref_hold2 20u
Itappre vdd iref_tap_pre 20u
Itapmain vdd iref_tap_main 20u
Itappost vdd iref_tap_post 20u
Idacpre vdd iref_dac_pre 20u
Idacmain vdd iref_dac_main 20u
Idacpost vdd iref_dac_post 20u
Isum vdd iref_sum 20u
Ilevel vdd iref_level 20u

Xdut dinp dinn clk_in ck d e
+ pre5 pre4 pre3 pre2 pre1 pre0 post5 post4 post3 post2 post1 post0
+ lev5 lev4 lev3 lev2 lev1 lev0
+ iref_hold0 iref_hold1 iref_hold2 iref_tap_pre iref_tap_main iref_tap_post
+ iref_dac_pre iref_dac_main iref_dac_post iref_sum iref_level
+ op on vdd 0 equalizer

* The slaves of the hold sections hold while ck is low, as it is at the operating point, so their
* hold nodes have no DC path and the operating point would leave them at 0.73 V, where only leakage
* puts them. The first high phase of ck would then drop every section's output by 0.34 V, a step
* that the taps' 1 pF coupling capacitors carry to their gates and hold for the 250 ns of the
* input network, which starves the taps: a first run lost the node's common mode to 0.12 V. The
* hold nodes therefore start at the 0.30 V that the slave holds in the hold bench at tt.
.ic v(xdut.xhold0.hold2p)=0.30 v(xdut.xhold0.hold2n)=0.30
.ic v(xdut.xhold1.hold2p)=0.30 v(xdut.xhold1.hold2n)=0.30
.ic v(xdut.xhold2.hold2p)=0.30 v(xdut.xhold2.hold2n)=0.30

* Logic input pins
Cd d 0 5f
Ce e 0 5f

* Reset held for the first bits, released between clock edges
Vreset reset_src 0 PWL(0 0 {reset_release} 0 {reset_release + 50p} {vdd})

* Logic boundary: the d and e bridges lag the clock's by the flow's latest input delay
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model slicer_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=410p fall_delay=410p)
.model code_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
* d_cosim's own output delay is 1 ns unless set, which moved every captured decision a bit
* later; 100 ps stands in for the routed flops' clock-to-output
.model lms_logic_model d_cosim simulation="ivlng" sim_args=["lms_cosim.vvp"] delay=100p
aclock [ck reset_src] [clk_digital reset_digital] clock_bridge
aslicers [d e] [d_digital e_digital] slicer_bridge
alogic [clk_digital reset_digital d_digital e_digital]
+ [captured dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 dpost5 dpost4 dpost3 dpost2 dpost1 dpost0
+ dpre5 dpre4 dpre3 dpre2 dpre1 dpre0] lms_logic_model
acodes [captured dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 dpost5 dpost4 dpost3 dpost2 dpost1 dpost0
+ dpre5 dpre4 dpre3 dpre2 dpre1 dpre0]
+ [captured_v slev5 slev4 slev3 slev2 slev1 slev0 spost5 spost4 spost3 spost2 spost1 spost0
+ spre5 spre4 spre3 spre2 spre1 spre0] code_bridge

* Code pins through 1 kohm, as from a small logic cell
Rlev5 slev5 lev5 1k
Rlev4 slev4 lev4 1k
Rlev3 slev3 lev3 1k
Rlev2 slev2 lev2 1k
Rlev1 slev1 lev1 1k
Rlev0 slev0 lev0 1k
Rpost5 spost5 post5 1k
Rpost4 spost4 post4 1k
Rpost3 spost3 post3 1k
Rpost2 spost2 post2 1k
Rpost1 spost1 post1 1k
Rpost0 spost0 post0 1k
Rpre5 spre5 pre5 1k
Rpre4 spre4 pre4 1k
Rpre3 spre3 pre3 1k
Rpre2 spre2 pre2 1k
Rpre1 spre1 pre1 1k
Rpre0 spre0 pre0 1k

* reltol 1e-3 and KLU, where the project's other benches take 1e-4: the whole equalizer ran
* without a step failure at tt, and 1e-4 took 1.5 times as long for the same circuit; bypass
* skips the evaluation of a device whose terminals have not moved, which took the whole run at
* tt from 1004 to 783 CPU seconds with the same eye (147.46 mV), decisions and common mode
.option method=gear reltol=1e-3 klu bypass=1
.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit once any A device is in it, which cut
* every step of the analog part by about 1.2 times; the bridges' events are breakpoints anyway
set xtrtol=7
save op on ck d captured_v vdd#branch
+ slev5 slev4 slev3 slev2 slev1 slev0 spost5 spost4 spost3 spost2 spost1 spost0
+ spre5 spre4 spre3 spre2 spre1 spre0
* Time step 20 ps, chosen by halving it once at tt (runs of this deck on the schematic blocks and
* drawn taps and DACs): at 10 ps the eye was 147.71 mV against 147.45 mV, the node's common mode
* 0.35388 V against 0.35386 V, the captured decisions the same bit for bit and the CPU time 1145 s
* against 1000 s, so 20 ps is kept
tran $&time_step $&stop_time 0 $&time_step
let node = v(op) - v(on)
let mode = (v(op) + v(on))/2
let supply_current = -i(vdd)
write equalizer.raw node mode ck d captured_v supply_current
+ slev5 slev4 slev3 slev2 slev1 slev0 spost5 spost4 spost3 spost2 spost1 spost0
+ spre5 spre4 spre3 spre2 spre1 spre0
.endc
.end
