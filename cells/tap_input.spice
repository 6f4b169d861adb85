* Data input network
.subckt tap_input dinp dinn vcm gp gn vss

* Coupling capacitors
XCinp dinp gp cap_cmim w=25.8u l=25.8u $ 1 pF, a_in near 0.8 against the triode gates
XCinn dinn gn cap_cmim w=25.8u l=25.8u $ as XCinp

* Bias resistors to the data common mode
XRinp gp vcm vss rhigh w=0.5u l=61.7u b=0 $ 200 kohm at tt including the kit's end and width terms
XRinn gn vcm vss rhigh w=0.5u l=61.7u b=0 $ as XRinp

* Estimated wire loads
XCwp gp vss cparasitic c=8f
XCwn gn vss cparasitic c=8f
.ends tap_input
