Thermal noise of the kit's poly resistors in .noise
* Each resistor drives 1 pF, so the integrated output noise must be sqrt(kT/C), 64.3 uV at 27 C.
.lib cornerRES.lib res_typ
V1 in 0 0 ac 1
XRppd in nppd 0 rppd w=1u l=3.85u b=0
Cppd nppd 0 1p
XRhigh in nhigh 0 rhigh w=0.5u l=0.37u b=0
Chigh nhigh 0 1p
.control
set num_threads=1
op
noise v(nppd) v1 dec 20 1k 100g
setplot noise2
echo "rppd_vrms = $&onoise_total"
reset
noise v(nhigh) v1 dec 20 1k 100g
setplot noise4
echo "rhigh_vrms = $&onoise_total"
.endc
.end
