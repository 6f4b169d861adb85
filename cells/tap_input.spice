* tap_input: data coupling network
.subckt tap_input dinp dinn vcm gp gn vss

* coupling caps, 1 pF each
XCinp dinp gp cap_cmim w=25.8u l=25.8u
XCinn dinn gn cap_cmim w=25.8u l=25.8u

* bias resistors to the data common mode, 200 kohm each
XRinp gp vcm vss rhigh w=0.5u l=73.5u b=0
XRinn gn vcm vss rhigh w=0.5u l=73.5u b=0

* wire loads on the gate nets
XCwp gp vss cparasitic c=8f
XCwn gn vss cparasitic c=8f
.ends tap_input
