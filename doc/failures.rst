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

Gain followed the supply
------------------------
The first cut's gain fell from 0.878 at tt, 1.08 V, 85 C to 0.692 at tt, 1.32 V, 85 C, and spanned
0.62 to 1.22 V/V over the operating range. The breakdown bench (``benches/breakdown.sp``, run
from ``crossings/crossings.toml`` on the schematic) showed the bias stack fed at 0.98 to 1.30
times 4 iref. The feed was a mirror of 10u/1u NMOS units in weak inversion whose drain sat at
vdd - Vsg of a PMOS diode. The kit's long NMOS hold their current poorly against Vds in weak
inversion: a 40u/2u unit at 10 uA carries 1.25 to 1.29 times its diode's current at 0.6 V, and a
10u/2u unit 1.11 to 1.15 times (a one-device probe at tt, ff_hot and ss_cold). The feed now
copies the reference through cascodes at the reference's own Vds (below).

Self-biased cascode reference in triode at ff_hot
-------------------------------------------------
The first fix fed iref through an rppd from the cascode gate to the bottom gate, so that the
bottom units sat near 0.15 to 0.2 V like the core tails. At ff_hot the bottom Vgs is only 0.2 V,
which leaves the reference cascode 60 mV of Vds: it went into triode, the bottom Vds fell to
0.14 V against 0.24 V in the feed, and the feed carried 1.08 times 4 iref. The reference is now
two stacked diodes, so the feed's bottom units see exactly the reference's Vds (0.16 to 0.29 V)
and the feed holds 0.995 to 1.013 times 4 iref at the NMOS and 0.987 to 1.026 after the PMOS
mirror (80u/2u), over all twelve conditions.

D from a triode device instead of RD
------------------------------------
With RD of rppd, D and the gain follow the sheet resistance (plus or minus 10%). A triode unit
at gate vrg in place of RD makes D track Vx0 and the sheet resistance drop out, but the gain then
fell from 0.920 at ss_cold to 0.675 at ss_hot, a spread of 1.64, because D rises as the mobility
falls. RD stayed an rppd, which keeps the gain flat in temperature, and the deep weak-inversion
diode MD (160u) keeps the diode's share of D small.

Replica out of triode with low-resistance passives, hot
--------------------------------------------------------
With the feed accurate, the gain at ss_bcs_hot (ss, 1.08 V, 85 C, bcs) was 0.906 against 1.29 at
ff_cold, and the replica Vx1 - Vx2 there was 402 mV against 281 mV in the core: the heavy replica
had left triode, because bcs passives lower D and raise dI/I0 while the hot, slow triode raises
Vx0. The triode unit was widened from 5.75 to 6.25 um (Vx0 down) and RS lengthened, which keeps
every replica's Vx split within 6% of its core's at all twelve conditions (5.9% at ss_bcs_hot).

INL at ss with low-resistance passives, cold
--------------------------------------------
The signed gain then bent upwards at the ends, for 4.30% FS of INL at ss_bcs_cold with wide
(2 x 40u) weight devices. A larger RS alone cost gain faster than INL (3.56% FS at a minimum gain
of 0.741). The weight devices are now narrow (2 x 10u), so their own compression at full weight
offsets the replica's expansion: 2.62% FS at ss_bcs_cold and 1.88% at tt. The cost is tail
headroom: the weight pair's sources sit at 0.06 to 0.17 V, so at ss_cold the split tails carry
0.85 times 4 iref and the output common mode falls to 0.25 to 0.30 V at the slow corners. This
is listed in doc/crossings.rst as a miss of the output common-mode aim.

Bandwidth at ss_hot with wide cascodes
--------------------------------------
Cascodes of 60u a unit brought the INL at ss_bcs_cold to 3.88% FS but the bandwidth at ss_hot to
673 MHz, under the 700 MHz kept in schematic for extraction. They are 48u a unit: 715 MHz at
ss_hot (breakdown and ac benches of the candidate) and 2.78% FS at ss_bcs_cold.

Data common mode
----------------
The locked row holds vcm at 0.70 to 0.80 V at the five corners. vcm is the triode threshold plus
its overdrive, and the threshold of the triode unit alone moves 0.15 V over the five corners
(0.207 V at ff_hot to 0.358 V at ss_cold at L = 0.34 um, PSP's vth at Vds = 65 mV), so the
spread does not fit the 0.1 V window unless the overdrive moves against it. Each attempt below
was run with the breakdown bench over the twelve conditions of ``crossings/crossings.toml``.

1. Larger overdrive (RD 16 to 20 um, L = 0.4 um): vcm 0.488 to 0.648 V, gain 0.530 (ss_cold) to
   0.702 V/V, 0.563 at ff_hot. The gain row fails at four of the five corners.
2. Shorter triode units (L = 0.2 um, same Kt, 3.15u wide): vcm 0.583 (ff_hot) to 0.700 V
   (ss_cold) at the five corners, gain 0.978 to 1.269. The offset stays inside its row (mean
   minus and plus 3 sigma -10.0 and +10.8 mV, 30 samples at tt), but the feedthrough under mismatch reaches -7.76% FS
   against 5%, because the replica units are a quarter of the area.
3. Shorter units and a larger overdrive together (L = 0.2 um, RD 22 um): vcm 0.630 (ff_cold) to
   0.732 V at the five corners, gain 0.680 V/V at ff_hot, under the gain row. Its replica units
   are those of attempt 2, whose feedthrough under mismatch failed (this variant was not run
   with mismatch). With L = 0.13 um and RD 19 um vcm reached 0.662 to
   0.830 V, but the replicas left triode at the slow corners (replica Vx 111 mV
   from the core's at ss_bcs_cold, INL 14% FS there, bandwidth 362 MHz at ss_hot).

The shipped design keeps L = 0.4 um: vcm 0.494 (ff_hot) to 0.601 V (ss_cold), with every binding
row met. Each attempt has a record of its own under doc/attempts/ (``data_common_mode_overdrive``,
``data_common_mode_short_triode`` and ``data_common_mode_short_triode_overdrive``), which the
locked row names as out of reach. The row stays in signoff/pending with this figure, and a
release prints it as unmet.

Gate contact pad too close to the drain strips
----------------------------------------------
The first test unit of the layout put a 0.4 um Metal1 pad under the gate bar's via, which came
0.13 um from the source and drain strips (M1.b, 0.18 um). Metal1 pads now take only the via's end
enclosure (0.29 um) and sit on a strip or a bar, and the 0.4 um pad is kept for Metal2 to Metal5,
where it meets the minimum area of a lone via.

Degeneration resistor contacted off its head
--------------------------------------------
The first drawn core stacked the east end of the rotated degeneration resistor 0.56 um off its
Metal1 head, which left a lone Metal1 pad (M1.d, minimum area 0.09 um2) and an open s2 end. A
PCell turned by 90 degrees maps its head at y into x = -y, and the sign had been taken the wrong
way. Both ends are now placed from the turned head coordinates.

Data pair with unequal wiring
-----------------------------
The first drawn core put the gn bus 0.8 um from the xa1 bus, and gp had no neighbour below it.
``signoff extract`` on that uncommitted layout gave 26.6 fF of extracted wiring on gp and 29.4 fF
on gn. A vss line on each side of the pair equalised
them (35.2 and 34.4 fF) but added 8 fF to each, about 0.7% of gain through the input divider.
The pair now sits 1.6 um clear of the other buses without shields, for 26.0 and 26.2 fF
(extracted, the layout of commit a94c44a).

Mirror pair tracks side by side
-------------------------------
The first drawn mirror ran pp and pn on neighbouring Metal4 tracks over the PMOS rows, which put
8.6 fF between them. Because the two move in antiphase, that charge counts twice, and the mirror
bench's bandwidth fell to 1039 MHz (``signoff sim`` at tt on the extraction of that uncommitted
layout). The tracks are now grouped by phase (outn, pp, diodep on one side and dioden, pn, outp
on the other), which leaves 1.2 fF between pp and pn and 2.0 fF between outp and outn, and
1086 MHz (the same bench on the extraction of the layout of commit a94c44a).

Model gain 25% high from an unloaded input network
--------------------------------------------------
The input network run alone gave a_in of 0.989 at tt, because its gates then carry only their
wiring, against 0.788 with the core's triode gates on them (``benches/model/input.sp`` with the
core and mirror taken out, on commit 71044b1). Every block of the model bench now drives its
next stage: the input network drives the core's gates, and the core drives the mirror, whose
outputs carry 200 fF. The model's gain agrees with the whole tap within 0.22% at every corner.

Mirror pole from the 100 fF block bench
---------------------------------------
The ``mirror`` bench loads pp with 100 fF in place of the core and gives a pp pole of 1895 MHz at
tt (extracted mirror). Driven through the extracted core's cascode drains, the pp node's transfer
falls 3 dB at 1173 MHz, 38% lower (``core_pos.raw`` of the ``model`` bench at tt, commit 71044b1), because the core adds its drain and wiring capacitance. The
model takes both of its poles from the core-driven run.

Equalized eye of 64 mV on 500 m of fibre
----------------------------------------
The first link was 500 m of OM1 (sigma 468 ps, cursors 0.19, 0.61, 0.19). Three taps with
least-squares weights raised the model's eye only from 30 to 64 mV at tt, because the residual
ISI after three taps and the tap's own two poles leave too little of the main cursor. A 400 m
link gave 93 mV at ss_hot. The link of the model bench is 350 m (sigma 328 ps), on which the
unequalized eye is under the slicer's 100 mV at the slow corners and the equalized one is above
it at every corner. The eye widths do not grow with equalization on any of these links, which
the test ``test_link_eye_widens`` records as a listed miss.

Coupling capacitors with the top plate on the data pin
------------------------------------------------------
The input network's netlist listed each cap_cmim as (dinp, gp), which puts the MIM top plate on
the data pin and the Metal5 bottom plate, with its larger capacitance to the substrate, on the
triode gate, where every 10 fF costs about 1% of gain through the divider. Drawn the other way
round, LVS refused the cell ("port dinp lacks 1 cap_cmim top plate"). The netlist now lists the
gate first (``XCinp gp dinp``), so the bottom plate's 10.8 fF to the substrate sits on the data pin,
which the 100 ohm driver absorbs, and the gate carries 4.25 fF (``signoff run`` of a configuration
with tap_input alone, extraction at tt, commit 5ce0aaf).

Bias reference refolded to wide fingers
---------------------------------------
The first floorplan of tap_bias put the 14 iref units in one row and refolded them from eight 5 um
fingers to two 20 um fingers, so that the row would fit beside the core. At the same nbias, one
core tail unit (still eight 5 um fingers) then carried 4.97 uA instead of 10.28 uA, and the core's
transconductance fell from 2.28 to 1.05 mS (core bench, ``--schematic``, tt), because the kit's
threshold depends on the finger width and the units run in weak inversion. The iref units keep the
tails' 5 um fingers and stand in a 4 x 4 common-centroid array with dummies.

Layout scripts that start together
----------------------------------
A clean-clone CI run failed one planted fault of the tap with "the fault's build failed": its
``make layout`` stopped in ``layout/tap_core.py`` while the other fault's copy was drawing at the
same time. The kit's PCell library writes each PCell module, preprocessed, to one fixed name in the
temporary folder (``<module>_pre.py``), runs it and deletes it, so two scripts that load the
library together delete each other's file, and the loser exits with status 1. Three loads started
together failed 7 times in 60 on this machine. ``layout/kit.py`` now loads the library through a
temporary folder of its own for each process; 60 loads in threes then gave no failure, and
``tests/test_kit_import.py`` starts three loads together four times.

LMS logic stepping the side taps with each other's decision
-----------------------------------------------------------
The first cut of ``rtl/lms_logic.sv`` took its update snapshot as ``{decisions, errors[1]}``
into ``{later, current, earlier, error}``. The newest decision sits at index 0 of the capture
register, so the concatenation put d(n-1) into ``later`` and d(n+1) into ``earlier``, and the pre
tap was stepped by d(n-1) and the post tap by d(n+1). The Icarus testbench against the model's
vectors reported 204 failures on 3000 random bits. The snapshot now names each bit,
``{decisions[0], decisions[1], decisions[2], errors[1]}``, and the bench reports 0 failures. The
planted fault ``lms_post_uses_later_bit`` keeps a slip of the same kind in the tests.

Delay budget of the plan under the eye's aim
--------------------------------------------
The plan gave each delay section a tolerance of 25% and a bandwidth of at least 0.94 GHz after
two sections. On the model from reset, with every corner's node-loaded tap, the worst adapted eye
over both delay forms and both signs of the error was 104.2 mV (all-pass sections, 25% late),
under the 110 mV aim that leaves room for the circuits the model does not hold. The all-pass
form loses more than the sampled form, because its group delay falls at high frequency and the
post tap's code runs to -28 of 31 to make up for it. The budget is now 15% and 1.25 GHz, which
gives 116.7 mV (doc/equalizer_budget.rst, ``make study``).

Update clock rooted at the divider register
-------------------------------------------
With the update clock taken straight from the Johnson divider's last flop, the clock tree started
at that register, so the divider's own feedback ran through clock buffers and the resizer put a
buffer into the tree, which left a 0.35 ns hold miss. The update clock is now the divider's last
stage ANDed with the released reset, which also holds it low in reset, and the generated clock of
``flow/constraint.sdc`` sits on that gate's output. The snapshot registers then missed hold by
0.1 to 0.4 ns at the slow corner, because the update clock reaches them about 0.75 ns after the
bit clock while the capture register shifts on it, and the flow's two-corner hold repair gave up
on misses that the fast corner does not have. ``flow/post_cts.tcl`` adds delay cells on the four
snapshot inputs until they hold by 0.1 ns at the slow corner. Taking the snapshot on the bit
clock with an enable would remove the crossing and these cells.

Weight DAC settling held up by its reference
--------------------------------------------
The first weight DAC mirrored iref 1:1 into a PMOS diode of eight array units. When the code
stepped from -1 to -31, most switch nodes rose by about 0.18 V together and kicked the shared
gate line through the units' Cgd. The diode's 0.2 mS against the 4.8 pF of 72 unit gates gave a
recovery time constant near 24 ns, so that step took 22.5 ns to settle to half an LSB at ff_hot
(schematic, DAC alone into 300 fF a side), against the 25.6 ns update period. The diode now has 32
units fed with four times iref, which gives 0.8 mS and a time constant near 8 ns, and the same
step settles in 8.1 ns at ff_hot for 60 uA more a DAC.

Planted DAC fault gave no figure
--------------------------------
With the sign bit's switches swapped, the DAC's output at -31 lies above its output at +31. The
first cut of ``measure/dac.py`` refused such a transfer as unreadable, so every run of the fault
ended in an error and signoff could not count the fault as caught. The measurement now takes the
LSB from the size of the span and refuses only a span of zero, so the faulty DAC prints its
figures and fails dac_monotonic with one step against the code at every corner.

Summing node's common-mode loop could not be opened
---------------------------------------------------
The first summing load drove the bleed gates from its loop amplifier inside the cell, so no
probe at the cell's pins could break the loop and the phase margin could not be measured. The
amplifier's output vctl and the bleed gates vbl are now two pins that the parent wires
together, and the loop bench breaks the wire with a Tian probe (83.0 degrees at tt, schematic,
sum_loop bench).

Side mirror peaked
------------------
With the released mirror's 290 ohm split-gate resistor, the 1:3 side mirror's input node, which
carries only a third of the main mirror's gate area, peaked by 2 dB near 3 GHz. The resistor of
the side mirror is 170 ohm, which leaves no peaking and the pp pole at 3.16 GHz (sum_node bench,
tt).

Bleed loaded the summing node
-----------------------------
The bleed's NMOS drains sit on the summing node, and without degeneration their output
resistance of about 2 kohm stood in parallel with the 490 ohm pair and took about a fifth of the
main tap's gain. A 150 ohm rppd in each bleed source, 70 mV of degeneration, lifts the output
resistance to about 7 kohm.

Side share short of a third
---------------------------
The first side mirror, the main mirror's output device divided by three, gave 0.329 of the main
mirror's gain, because its input device ran at a higher current density and a lower gm/ID. The
side mirror's output device is widened to 4.39 um, which gives 0.333.

Bench figures lost between analyses
-----------------------------------
The first summing-node bench read its operating-point figures after its AC analysis had run.
ngspice makes each analysis the current plot, so the figures named vectors that no longer held
the operating point. Every figure is now printed right after the analysis that makes it.

Hold section settles late
-------------------------
The hold section's held output settles to 1% of a 300 mV step 673 ps after the clock edge (hold
bench, tt, schematic), against the 400 ps first planned. Two things hold it up: while the
slave tracks, its 30 fF hold capacitor and the output follower's gate share charge with the
master's buffer output, which then recovers through a follower at a gm/ID near 6; and when ck
falls the next section's master connects its 20 fF, still at the previous value, to the output,
a kick of 12% of the step that the output follower takes about 270 ps to remove. A master
follower twice as wide settled in 679 ps, a third more output follower current in 654 ps for
0.35 mW more, and both in 655 ps, so neither was kept. The budget study was extended to 700 ps
and keeps the 110 mV aim there at a section gain of 0.85, which the section meets with 0.898
at tt (0.847 at ss_hot, which stands in signoff/pending).

Slicer kickback read on a moving node
-------------------------------------
The first slicer bench read the kick left on the node 700 ps after each sampling edge, only
225 ps after the input pattern had stepped. The node with the slicer on it and the bare replica
node then differed by the RC delay of the slicer's own input capacitance, 7 mV, which is no
kick at all. The residue is now read at the sampling edge after a decision on an input that has
stood still for 1.1 ns: 0.47 mV differential.

Equalizer node lost its common mode at the start of the run
-----------------------------------------------------------
The first whole-equalizer run at tt judged an eye of -2.4 mV with 64 decision errors, and the
node's common mode sat at 0.12 V over the judged bits. At the operating point ck is low, so the
slaves of the hold sections hold, and their nodes, with no DC path, settled where leakage put
them (0.73 V), which put every section's output at 1.16 V. The first high phase of ck took the
outputs to their running 0.82 V, and the taps' 1 pF coupling capacitors carried that 0.34 V step
to the triode gates, where the 250 ns of the input network held it: the taps' current collapsed
and the node fell to about 0 V, recovering by only 0.15 V over the run. The bench now starts the
slave hold nodes at the 0.30 V they hold in the hold bench at tt. The circuit itself does the
same when its clock starts after its supply, which stands in signoff/pending.

Every decision a bit late
-------------------------
The first whole-equalizer run with its node in order judged 147.4 mV of eye and 64 decision
errors of 127. The data slicer's output followed the sign of the node at every edge, and the
decisions that the logic brought out matched the sent bits exactly, one edge later than the
logic captures them: d_cosim holds its outputs back by 1 ns unless its delay is set, so the
captured decision of edge k+1 showed only after edge k+2. The model of the logic now has 100 ps
of output delay, a stand-in for the routed flops' clock-to-output.

CI over its time with the equalizer in it
-----------------------------------------
The first whole CI run with the equalizer bench took 50 minutes in a clean clone (990e042): the
equalizer ran about 17 CPU minutes a corner, and with the tap's configuration beside it every
job got about half a core. The time was found in the longest benches without a row changed: the
whole equalizer's steps had been held to 1 to 5 ps by the breakpoints of its PWL data source and
by XSPICE's trtol of 1 (a behavioural pwl() source and xtrtol 7 gave steps of about 12 ps), device
bypass took a fifth more off, the tap's THD bench runs at 20 ps rather than 5 ps, the hold and
level DAC benches at 10 ps, the equalizer's start-up over 6 us at 5 ns, and the tap's eye bench
over one judged PRBS7 period; each change was checked at tt by halving the step or against the
earlier figure, as its deck says. With them `.ci/run` took 30.3 minutes on ac8ce81 and, with the
hold bench's third tap and the tap's start-up shortened too, 34.9 minutes on c0235ce, where the
whole equalizer took 13 to 15 CPU minutes a corner: still over the 30 minutes, and open in
signoff/pending.
