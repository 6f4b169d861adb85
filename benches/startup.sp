* startup: 1 us supply ramp
.include $ROOT/cells/tap.spice

* supply, reference current and weight ramp up together
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 1u 20u)
Vwp wps 0 pwl(0 0 1u 0.75)
Vwn wns 0 pwl(0 0 1u 0.45)
Rwp wps wp 1k
Rwn wns wn 1k

* data held at zero through the driver impedance
Rdp dinp 0 100
Rdn dinn 0 100

X1 dinp dinn wp wn iref outp outn vdd 0 tap
Cloadp outp 0 200f
Cloadn outn 0 200f

.option method=gear reltol=1e-4
.control
set num_threads=1
save x1.vcm x1.nbias x1.xcore.g1 x1.xcore.g2 outp outn
* 6 us record, 1 us past the row's 5 us so that a settling up to 5 us is still judged against
* the mean of the last 2%; 5 ns steps: 10 us at 2 ns gave 0.97972 us at tt on the extracted
* cells and this 0.97960 us, in a quarter of the time
tran 5n 6u 0 5n uic
let vcm = v(x1.vcm) + 0
let nbias = v(x1.nbias) + 0
let g1 = v(x1.xcore.g1) + 0
let g2 = v(x1.xcore.g2) + 0
let ocm = (v(outp) + v(outn))/2
write startup.raw vcm nbias g1 g2 ocm
.endc
.end
