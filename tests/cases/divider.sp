RC dividers for the raw-file tests
* tests/conftest.py runs it with ngspice -b in build/tests/cases before the tests
* vod_pos: 0.5 / (1 + j f / 31.83 MHz), vod_neg: -0.5 / (1 + j f / 15.92 MHz)
* vod: 1 V at 100 MHz plus 50 mV at 300 MHz through the vod_pos divider
Vsig in 0 DC 0 AC 1 SIN(0 1 100Meg)
Vharm in3 in DC 0 SIN(0 0.05 300Meg)
R1 in3 mid 1k
R2 mid 0 1k
C1 mid 0 10p
R3 in3 mid2 1k
R4 mid2 0 1k
C2 mid2 0 20p
.control
set num_threads=1
ac dec 20 1Meg 1G
let vod_pos = v(mid)
let vod_neg = -v(mid2)
write divider_ac.raw vod_pos vod_neg
set filetype=ascii
write divider_ac_ascii.raw vod_pos vod_neg
set filetype=binary
tran 10p 200n 0 100p
let vod = v(mid)
write divider_tran.raw vod
.endc
.end
