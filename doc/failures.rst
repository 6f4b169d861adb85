Design failures
===============

Each failure met while the tap was designed, with its cause and the fix. Figures are from the
schematic at the typical corner unless a corner is named.

Reference current went nowhere
------------------------------
The first bias cell put its diode on the nbias net and left the iref port unconnected, so nbias
sat at 0.4 mV and the whole tap drew 23 uA. The diode now sits on iref, and nbias is taken from
it through an rppd filter of 5 kohm.

Gain of 0.26 at full weight
---------------------------
The first core reached only 0.26 V/V. The diode of the bias replica was a single narrow unit in
strong inversion (Vgs - Vt near 0.19 V), so D came out at 0.27 V and the triode overdrive at
0.33 V. The cascodes (4 x 15 um) could not hold Vx against the triode gds, and the weight pair
steered only 36% of I0. The diode was widened into weak inversion, the triode unit was made wider
so that a lower overdrive carries the same current, the cascodes were widened to gm/ID near 17 and
the degeneration was cut. The gain rose to 0.82.

Replica out of triode
---------------------
With the degeneration cut and D left at 0.12 V, converter 1's replica reached Vx = 0.27 V against
an overdrive of 0.23 V. It left triode and g1 ran up to 0.67 V. RD was raised so that D is near
0.2 V, which gives the replica room for 1.6 I0.

Weight pair in triode at ss_hot
-------------------------------
At ss_hot the PMOS diodes of the weight path (10 um wide) needed 0.78 V of Vsg, which left the
weight pair with 56 mV of Vds. Its current steering fell by a third and the gain with it (0.61).
The PMOS devices are now 40 um wide, and the weight pair is wider so that its 2/gm stays under RS.
The gain at ss_hot rose to 0.86.

Bias loop measured through a follower
-------------------------------------
The OTA was first wired as a follower with its inverting input on its own output. A loop probe
between vcm and the replica gate then saw only the replica path, with a loop gain of 0.4, while
the OTA's own feedback stayed closed. The inverting input now takes the replica gate net vrg, so
every path of the loop passes the probe. The top cell ties vrg to vcm.

Cascode width against bandwidth
-------------------------------
Cascodes of 50 um a unit gave the best gain, but with the final output mirror the tap bandwidth
fell to 742 MHz at ss_hot in schematic, which leaves too little for extraction. They are 40 um a
unit, for 0.84 V/V and 928 MHz at tt.

Raw vectors renamed by ngspice
------------------------------
A vector made with ``let x = v(node)`` is written to the raw file as ``v(x)``, so the measurement
code could not find it. The decks write ``let x = v(node) + 0``, which keeps the plain name.

Bias resistors 19% high
-----------------------
The rhigh bias resistors of the input network were drawn from the sheet resistance alone
(w 0.5 um, l 73.5 um) and came out at 238 kohm at tt, because the kit's model adds end resistance
and narrows the width. The sizing script, which uses the kit's own resistor equations, gives
l 61.7 um for 200 kohm, and the netlist was changed to that.
