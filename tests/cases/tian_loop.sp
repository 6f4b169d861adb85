Two-stage loop of ideal elements with a Tian probe
* tests/conftest.py runs it with ngspice -b in build/tests/cases before the tests
* T(s) = 333.3 / ((1 + s / 2pi 159.2 kHz) (1 + s / 2pi 95.49 MHz)), loop closed at DC by the probe
Vref ref 0 DC 0.5
G1 n1 0 fb ref 1m
Ra n1 0 100k
Ca n1 0 10p
G2 0 vcm n1 0 1m
Rb vcm 0 10k
Cb vcm 0 0.25p
R1 vrg fb 10k
R2 fb 0 10k
Vtian vrg vcm DC 0 AC 1
Itian 0 vrg DC 0 AC 0
.control
set num_threads=1
op
print v(fb)
ac dec 20 1k 10g
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 10g
let tian_vdrv = ac1.v(vcm)
let tian_vload = ac1.v(vrg)
let tian_iprobe = ac2.i(vtian)
write tian_loop.raw tian_vdrv tian_vload tian_iprobe
.endc
.end
