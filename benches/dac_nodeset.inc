* Operating-point guesses of dac_dut

* Set the tap's nodes near their operating point at tt, so that each operating point converges
* without gmin stepping. The solution does not depend on these values.
.nodeset v(xdut.xtap.vcm)=0.54 v(xdut.xtap.nbias)=0.24 v(xdut.xtap.gp)=0.54 v(xdut.xtap.gn)=0.54
+ v(xdut.xtap.pp)={vdd-0.63} v(xdut.xtap.pn)={vdd-0.63} v(outp)=0.33 v(outn)=0.33
+ v(xdut.xtap.xcore.g1)=0.37 v(xdut.xtap.xcore.g2)=0.37 v(xdut.xtap.xbias.nref)=0.24
+ v(xdut.xtap.xbias.pb)={vdd-0.56} v(xdut.xtap.xbias.rtop)=0.54 v(xdut.xtap.xbias.oa)={vdd-0.61}
+ v(xdut.xtap.xbias.tail)=0.24
