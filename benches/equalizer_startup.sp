* equalizer_startup: the whole equalizer from a 1 us supply ramp with the logic in reset
.include $ROOT/cells/equalizer.spice

* Supply and reference currents ramp up together
Vdd vdd 0 pwl(0 0 1u {vdd})
Ihold0 vdd iref_hold0 pwl(0 0 1u 20u)
Ihold1 vdd iref_hold1 pwl(0 0 1u 20u)
Ihold2 vdd iref_hold2 pwl(0 0 1u 20u)
Itappre vdd iref_tap_pre pwl(0 0 1u 20u)
Itapmain vdd iref_tap_main pwl(0 0 1u 20u)
Itappost vdd iref_tap_post pwl(0 0 1u 20u)
Idacpre vdd iref_dac_pre pwl(0 0 1u 20u)
Idacmain vdd iref_dac_main pwl(0 0 1u 20u)
Idacpost vdd iref_dac_post pwl(0 0 1u 20u)
Isum vdd iref_sum pwl(0 0 1u 20u)
Ilevel vdd iref_level pwl(0 0 1u 20u)

* Data at zero differential on the hold sections' input common mode
Vdatacm datacm 0 pwl(0 0 1u 0.82)
Rdp datacm dinp 100
Rdn datacm dinn 100

* Bit clock held low through its 50 ohm source, so that the run can take long steps. With ck low
* the slaves of the hold sections hold, and their nodes drift with leakage to about 0.73 V, which
* puts the sections' outputs near 1.16 V instead of 0.82 V; the taps' inputs are AC-coupled, so
* the node's common mode settles to the same value as with the clock running
Rclk clk_in 0 50

* Codes of the logic in reset: the model's start codes at tt, pre -12 (110100),
* post -17 (101111) and dLev 23 (010111), each high bit following the supply through 1 kohm
Rpre5 vdd pre5 1k
Rpre4 vdd pre4 1k
Rpre3 0 pre3 1k
Rpre2 vdd pre2 1k
Rpre1 0 pre1 1k
Rpre0 0 pre0 1k
Rpost5 vdd post5 1k
Rpost4 0 post4 1k
Rpost3 vdd post3 1k
Rpost2 vdd post2 1k
Rpost1 vdd post1 1k
Rpost0 vdd post0 1k
Rlev5 0 lev5 1k
Rlev4 vdd lev4 1k
Rlev3 0 lev3 1k
Rlev2 vdd lev2 1k
Rlev1 vdd lev1 1k
Rlev0 vdd lev0 1k

Xdut dinp dinn clk_in ck d e
+ pre5 pre4 pre3 pre2 pre1 pre0 post5 post4 post3 post2 post1 post0
+ lev5 lev4 lev3 lev2 lev1 lev0
+ iref_hold0 iref_hold1 iref_hold2 iref_tap_pre iref_tap_main iref_tap_post
+ iref_dac_pre iref_dac_main iref_dac_post iref_sum iref_level
+ op on vdd 0 equalizer
Cd d 0 5f
Ce e 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save op on
* 6 us record, 1 us past the row's 5 us so that a settling up to 5 us is still judged against
* the mean of the last 2%; 5 ns steps: 10 us at 2 ns gave 1.0328 us at tt and this 1.0331 us
tran 5n 6u 0 5n uic
let mode = (v(op) + v(on))/2
write equalizer_startup.raw mode
.endc
.end
