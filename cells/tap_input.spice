* Data input network
.subckt tap_input dinp dinn vcm gp gn vss

* Coupling capacitors, top plate on the triode gates and bottom plate on the driven side
XCinp gp dinp cap_cmim w=25.8u l=25.8u $ 1 pF, a_in near 0.8 against the triode gates
XCinn gn dinn cap_cmim w=25.8u l=25.8u $ as XCinp

* Bias resistors to the data common mode
XRinp gp vcm vss rhigh w=0.5u l=61.7u b=0 $ 200 kohm at tt including the kit's end and width terms
XRinn gn vcm vss rhigh w=0.5u l=61.7u b=0 $ as XRinp
.ends tap_input
