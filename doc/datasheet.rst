Tap-weight multiplier datasheet
===============================

The tap is one signed tap-weight multiplier for the feed-forward equalizer of a 1.25 Gb/s
multimode optical receiver on IHP SG13G2 (sg13_lv devices). It multiplies AC-coupled
differential data by a signed differential weight voltage, in all four quadrants, and delivers
the product as a differential voltage on two rppd loads at about 0.35 V of common mode. Its core
is the triode-stacked CMOS four-quadrant multiplier of Lin and Ismail, "A 1.8V High
Dynamic-Range CMOS High-Speed Four Quadrant Multiplier", carried from 2 to 3 V down to 1.08 V.

Every figure on this page names its source: **extracted** (each of the four leaf cells on its
C-only extraction, which is how every whole-tap bench of ``signoff/tap.toml`` runs), **assembled**
(the whole tap drawn in one GDS and extracted with the wires between its cells, in
``signoff/assembly.toml``), **schematic** (every cell from its SPICE netlist, with no wire load)
or **model** (the behavioural model of ``model/``). Unless a line says otherwise, the figures come
from ``signoff run signoff/tap.toml --release`` in a clean clone of commit 5ce0aaf, and the tables
and plots were made from its report by ``make datasheet`` in the same clone on commit 75fd93c,
which changed no circuit or layout.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Function
   * - dinp, dinn
     - input
     - differential data, AC-coupled through 1 pF, 300 mVpp differential at full scale
   * - wp, wn
     - input
     - differential weight around 0.6 V, -300 to +300 mV at full scale
   * - iref
     - input
     - 20 uA reference current into the pin
   * - outp, outn
     - output
     - differential product on 490 ohm loads, about 0.35 V common mode
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

The tap works from 1.08 to 1.32 V and from 0 to 85 C. The specification judges it at five
corners: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C), ss_cold (ss, 1.08 V, 0 C), ff_cold (ff,
1.32 V, 0 C) and ff_hot (ff, 1.32 V, 85 C), with worst-case passives except at ff_cold, where they
are best-case. Every bench drives the data through 100 ohm per side, the weight through 1 kohm per
side, and loads each output with 200 fF that stands for the other taps and the slicer.

Electrical characteristics
--------------------------

The table holds every row of the specification and of this project at every corner, with its
limit, source and run. The mismatch rows hold mean plus and mean minus 3 sigma of 30 fixed-seed
samples at tt. The data common-mode row is not met. It is the one open item of the release, where
it stands as out of reach.

.. include:: datasheet/electrical.rst

The rows are defined as follows.

.. include:: datasheet/rows.rst

Over the operating range
------------------------

``make crossings`` runs the tap at the five corners and at seven crossings of process, supply,
temperature and passives inside the operating range (doc/crossings.rst, commit 75fd93c, the four
leaf cells extracted). There the gain runs from 0.746 (ss_cold) to 0.988 V/V (ff_cold), a spread
of 1.32, the bandwidth is at least 681 MHz (ss with best-case passives, 85 C), the INL at most
2.77% FS (ss with best-case passives, 0 C), the eye at least 208 mV (ss_hot) and the bias loop's
phase margin at least 65.0 deg (ss with best-case passives, 85 C). The data common mode misses its
0.70 to 0.80 V at every condition (0.463 to 0.612 V), and the output common-mode aim of the
design is missed at five of the twelve conditions.

Curves
------

The ac response at full weight, at tt and at ss_hot (the corner of the lowest bandwidth), with the
whole tap extracted and schematic and the model of the same corner:

.. image:: datasheet/ac_response.png

The signed gain at 10 MHz against the weight, with its least-squares line (tt, extracted). The
largest deviation is 1.99% of full scale:

.. image:: datasheet/inl.png

The harmonics of the output for 300 mVpp of data at 100 MHz and +300 mV of weight (tt,
extracted). THD is 0.44%:

.. image:: datasheet/thd_spectrum.png

The PRBS7 eye at 1.25 Gb/s on the transistors, at both weight signs (tt, extracted). The opening is
247 mV:

.. image:: datasheet/eye.png

The output offset of the 30 mismatch samples at zero data and zero weight (tt, extracted):

.. image:: datasheet/offset_histogram.png

The eye of three model taps through 350 m of OM1 fibre, before and after equalization (model, tt):

.. image:: datasheet/equalized_eye.png

Behavioural model
-----------------

The model maps the data at the pins, x, to the differential output, y:

.. code-block:: text

    vg = a_in HP(x),                 HP(s) = s / (s + 2 pi f_hp)
    u  = G(w) (vg + k3 vg^3) + F G(w_fs) vg
    y  = P(u) + offset + noise,      P(s) = 1 / ((1 + s / 2 pi f_pp) (1 + s / 2 pi f_out))

with G(w) = c1 w + c2 w^2 + c3 w^3 in volts of output per volt across the triode gates, and the
output noise white at the density n0 under the same two poles. The ``model`` bench of
``signoff/tap.toml`` takes every parameter from block runs at the corner that signoff sets, each
block loaded by its next stage: tap_input drives the core's gates (a_in, f_hp), the core drives
tap_mirror (G(w) from a DC sweep of gate voltage and weight, k3 at full weight, F at 300 MHz, the
offset), and tap_mirror is driven through the core's cascode drains, whose capacitance it sees
(f_pp from the pp node's transfer, f_out from the output over pp, each the single pole that best
fits its magnitude up to its -3 dB point). n0 is the whole tap's ``.noise`` density at 10 MHz.
The bench then simulates the whole tap's ac response itself and compares.

.. list-table:: Model parameters (model bench, four leaf cells extracted)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - a_in
     - 0.791
     - 0.811
     - 0.806
     - 0.769
     - 0.803
   * - f_hp (kHz)
     - 626
     - 535
     - 437
     - 847
     - 530
   * - c1 (1/V)
     - 3.43
     - 2.94
     - 3.00
     - 4.04
     - 3.15
   * - c3 (1/V^3)
     - 2.44
     - 1.85
     - 1.05
     - 2.96
     - 1.55
   * - k3 (1/V^2)
     - -1.66
     - -1.28
     - -0.54
     - -2.30
     - -1.31
   * - f_pp (MHz)
     - 1318
     - 1043
     - 1298
     - 1488
     - 1429
   * - f_out (MHz)
     - 1190
     - 1073
     - 1082
     - 1329
     - 1075
   * - F (dB)
     - -62.4
     - -60.2
     - -61.8
     - -64.2
     - -60.1
   * - n0 (nV/sqrt(Hz))
     - 16.6
     - 17.5
     - 15.9
     - 16.4
     - 19.7

c2 is under 1e-7 at every corner, and the offset of the nominal circuit under 1e-8 mV; the
mismatch offset is the offset row's. Against the transistors of the same run:

.. list-table:: Model against transistors (model bench, four leaf cells extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - bandwidth, model (MHz)
     - 807
     - 682
     - 760
     - 909
     - 789
   * - bandwidth, transistors (MHz)
     - 821
     - 689
     - 779
     - 927
     - 816
   * - bandwidth error (%), at most 10
     - 1.8
     - 1.0
     - 2.5
     - 2.1
     - 3.4
   * - gain at 10 MHz, model (V/V)
     - 0.863
     - 0.753
     - 0.747
     - 0.989
     - 0.790
   * - gain at 10 MHz, transistors (V/V)
     - 0.863
     - 0.753
     - 0.746
     - 0.988
     - 0.791
   * - gain error (%), at most 5
     - 0.14
     - 0.20
     - 0.22
     - 0.18
     - 0.14
   * - noise to 1 GHz, model (uVrms)
     - 448
     - 452
     - 423
     - 454
     - 527
   * - noise to 1 GHz, transistors (uVrms)
     - 404
     - 421
     - 393
     - 389
     - 484

The model's noise is 7 to 17% above the transistors' ``.noise``, because the model puts all of
the density under both poles. Its time response is conservative too: through a link of negligible
ISI (sigma 100 ps) the model's PRBS7 eye at tt is 220 mV, against 247 mV on the transistors in the
``prbs`` bench, because two real poles of nearly the same bandwidth settle more slowly than the
transistors' response, whose phase the magnitude fit does not follow. The model's figure comes from ``model.equalizer.figures`` with
``GaussianChannel(100e-12)`` on the tt model of the CI run on commit db1f394, 10^5 bits.

Equalizer
~~~~~~~~~

The link stands for 350 m of OM1 62.5 um graded-index fibre at 850 nm, 200 MHz km, so 571 MHz of
fibre bandwidth. Its modal dispersion is a Gaussian impulse response of unit DC gain and sigma
328 ps, whose form follows the Photonica glossary entry "Modal dispersion", part
"Bandwidth-distance product". Its UI-spaced cursors are 0.111, 0.777 and 0.111. Three model taps at
one pre-cursor, the main cursor and one post-cursor, with ideal one-UI delays between them (the
delay line lies outside the IP), sum into the shared load. Their weights come from a least-squares
fit to the cursors, scaled so that the largest is full weight, and each weight voltage is found on
the model's own gain against weight. The record is 10^5 bits of PRBS7 at 300 mVpp differential,
with 30 ps linear edges, seeded output noise and the first 1000 bits left to settle.

.. list-table:: Equalized eye (model bench, 10^5 bits)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - eye before (mV)
     - 104
     - 83
     - 88
     - 125
     - 93
   * - eye after (mV), at least 100
     - 138
     - 110
     - 116
     - 165
     - 123
   * - width before (ps)
     - 728
     - 713
     - 725
     - 732
     - 720
   * - width after (ps)
     - 681
     - 680
     - 680
     - 681
     - 675
   * - pre and post weight (mV)
     - -44.9
     - -44.7
     - -43.6
     - -44.9
     - -44.2

Equalization lifts the eye above the slicer's 100 mV at every corner, where the main tap alone
stays under it at the slow corners. It narrows the eye by about 45 ps. The planted fault
``coupling_capacitor_width`` (one coupling capacitor typed as 2.58 um wide) lowers a_in by a third,
and the equalized eye then falls to 71 mV at ss_hot, so the row catches it. ``make model-speed``
runs 10^6 bits through the three taps in 10.1 s (9.9e4 bits per second, ``.ci/run`` on db1f394).

Layout
------

Every leaf cell is drawn from the kit's PCells by a short script in ``layout/``, with its matched
devices in common-centroid form and a dummy at each end of every matched row, and all four pass
the kit's DRC with no error and match in LVS (``signoff run signoff/drawn.toml``). Each has one
block row there, on its extraction at tt, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 12 14 40 34

   * - Cell
     - Size (um)
     - Arrangement
     - Block row (extracted)
   * - tap_input
     - 67.6 x 66.8
     - two halves mirrored about the middle, each a 1 pF cap_cmim with its bottom plate (Metal5)
       on the data pin and its top plate on the triode gate, and a 61.7 um rhigh bar to vcm
     - input divider a_in 0.789 (tt) to 0.810 (ss_hot), at least 0.75
   * - tap_core
     - 97 x 76
     - tails ABBA/BAAB, weight pair ABBA, triode and cascode columns 1a 2b 1b 2a 2a 1b 2b 1a twice
       with a replica stack at each end
     - transconductance 1.77 mS at ss_hot, at least 1.68
   * - tap_bias
     - 99.3 x 59.2
     - the 14 iref units of the reference, stack feed and OTA tail in one common-centroid array of
       four rows (TRRT, RBXR, RXBR, TRRT), the cascodes below them in a row of their own, the OTA
       pair ABBA, MPB and MPT interleaved ABABBABA, and the vcm capacitor over the array
     - stack feed 0.994 (ss_hot) to 1.025 (ff_hot) times 4 iref, within 0.97 to 1.03
   * - tap_mirror
     - 51 x 33
     - four PMOS rows of eight units with every device in two units a row, and the ten load units
       P N N P P N N P between dummies
     - pp pole 1722 MHz at ss_hot, at least 1500

The 14 iref units keep the 5 um fingers of the core's tails, whose current they set through nbias,
so they form a 4 x 4 array rather than one row, which would be about 290 um long. Refolded to
20 um fingers, they copied the tails at half the current (the kit's narrow-width threshold shift
in weak inversion).

``layout/tap.py`` places the four cells into the top cell tap (201.5 x 129.0 um) and draws every
wire between them on Metal5, each pair mirror-wise with equal lengths: gp and gn 53.3 um, pp and pn
24.6 um. ``signoff run signoff/assembly.toml`` passes the kit's DRC and LVS on the whole tap and
simulates its extraction, which adds 8.5 fF to each of gp and gn and 2.6 fF to each of pp and pn
over the cells alone. The assembled bandwidth at full weight is 817.6 MHz at tt, 685.9 MHz at
ss_hot and 812.3 MHz at ff_hot, against 821.1, 688.6 and 815.8 MHz with the four cells extracted
apart. ``layout/rules.py`` finds the worst LU.b distance at 10.8 um and no wide-line spacing under
its rule on every cell and on the assembly.

.. image:: tap.png

.. image:: tap_input.png

.. image:: tap_core.png

.. image:: tap_bias.png

.. image:: tap_mirror.png

Supply and common-mode rejection
--------------------------------

Two decks measure the whole tap at +300 mV of weight with the four cells extracted:
``benches/psrr.sp`` puts 1 V of AC on vdd and reads the differential and common-mode output, and
``benches/cmrr.sp`` drives both data pins in phase and compares the differential output with the
differential gain. ``make rejection`` runs them at the five corners without mismatch and at tt
with 30 fixed-seed mismatch samples. The figures below come from that target in the clean clone of
the release, on commit 75fd93c, whose circuit and layout are those of 5ce0aaf. Each is the output
in dB against 1 V of AC at the input named, and the mismatch column gives the range of the 30
samples with their sigma. They gate nothing.

.. list-table:: Supply and common-mode rejection (extracted, +300 mV weight)
   :header-rows: 1
   :widths: 30 8 8 8 8 8 30

   * - Figure (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - tt, 30 mismatch samples
   * - vdd to differential output, 1 MHz
     - -68.1
     - -69.5
     - -70.1
     - -66.6
     - -69.6
     - -74.6 to -53.6 (sigma 5.3)
   * - vdd to differential output, 10 MHz
     - -65.8
     - -67.6
     - -68.8
     - -63.2
     - -67.6
     - -76.9 to -54.1 (sigma 5.9)
   * - vdd to differential output, 100 MHz
     - -97.0
     - -79.0
     - -80.5
     - -76.6
     - -77.6
     - -68.9 to -41.6 (sigma 7.4)
   * - vdd to common-mode output, 1 MHz
     - -21.4
     - -20.7
     - -19.4
     - -22.3
     - -21.3
     - -21.8 to -20.8 (sigma 0.2)
   * - vdd to common-mode output, 10 MHz
     - -22.7
     - -20.8
     - -19.7
     - -25.1
     - -21.9
     - -23.3 to -21.9 (sigma 0.3)
   * - vdd to common-mode output, 100 MHz
     - -8.1
     - -8.8
     - -6.7
     - -8.4
     - -8.1
     - -8.3 to -7.7 (sigma 0.1)
   * - CMRR, 10 MHz (differential gain over common-mode to differential gain)
     - 61.5
     - 61.9
     - 64.1
     - 60.0
     - 62.3
     - 35.4 to 62.7 (sigma 8.1)
   * - CMRR, 300 MHz
     - 48.2
     - 46.4
     - 48.4
     - 49.6
     - 45.1
     - 34.2 to 61.6 (sigma 6.1)

A symmetric schematic rejects both perfectly, and the corner columns show only the small asymmetry
of the drawn cells, so the mismatch column is the one that says what a part will do: at worst
35 dB of CMRR and -42 dB from vdd to the differential output at 100 MHz, that is 8.4 mV of
differential output for 1 V of supply ripple. Each triode device turns a common-mode gate swing
into a current of Kt Vx times the swing, and pp and pn each collect one device of each converter,
so the data common mode reaches the differential output only through the mismatch of the four
triode devices and of the two mirror halves. The supply reaches the common-mode output through the
mirror: above the pp pole the gate capacitance holds the output devices' gates while their sources
move with vdd, so their transconductance turns the supply swing into output current, and the
differential part is the mismatch of the two mirror halves and of the loads.

What changed from the published form
------------------------------------

The published multiplier ran at 2 to 3 V with complementary rail-to-rail V-I converters, a
square-law attenuator of ratio K = sqrt(Kn2/Kn3) (Section 2, equation (1)) and NMOS devices whose
sources could be tied to their bulk in a p-well (Section 3). It reached 103 MHz and 0.52 mW at
2 V, with 0.9% THD at 100 kHz. The tap keeps the triode V-I converters under cascodes and the
subtraction of the two converters' currents, and changes three things for 1.08 V. The figures
below come from ``benches/published.sp`` (schematic, ``python3 datasheet/published.py``), and are
tabulated after the text.

**Headroom.** An NMOS and a PMOS input pair with their tails at 10 uA/um would need 1.72 V at
ss_hot and 1.66 V at ss_cold, 0.58 to 0.64 V above the 1.08 V supply, and even in weak inversion
(1 uA/um) 1.07 to 1.11 V, which leaves nothing for the signal or the triode stack. The tap
therefore has no input pair. The data drives the triode gates directly, through the coupling
capacitors, and the stack of mirror diode, cascode and triode device needs 0.88 to 0.97 V. At
ss_hot it leaves 115 mV of cascode margin (Vds - Vdsat) at zero data.

**The attenuator and K.** The published attenuator, built from two of the weight pair's devices,
needs 0.92 V (ss_hot) and 0.97 V (ss_cold) at its input to carry the 80 uA of the weight path,
against the 0.6 V weight common mode, where it carries only 11.8 and 2.5 uA. The tap replaces it
by a current-mode replica: the degenerated weight pair turns the weight into currents, PMOS
mirrors inject them into two replica stacks, and each replica's diode-connected cascode sets the
gate of the core's cascodes, so the core copies the replica's triode drain voltage. K is the size
ratio of core to replica, 4, so each replica is one whole core unit. The core's Vx difference
stays within -5.0 to +1.6% of the replicas' at the five corners. The Vx difference per volt of
weight moves from 0.27 (ss_cold) to 0.41 V/V (ff_cold), because it follows the triode current
factor, but the gain is the product of the two, so mobility cancels to first order and the gain
stays within 0.746 to 0.988 V/V. A ratio of 10 was dropped at the design review (doc/design_review.rst,
S1), because the hand estimate put the replica mismatch at about 8% of the full-weight Vx
difference at 3 sigma; with K = 4 the feedthrough under mismatch is +3.8 / -3.6% of full scale.

**Body effect.** The shared p-substrate keeps the body effect on every NMOS whose source is above
ground. The core cascodes (source at Vx, 0.10 to 0.17 V) gain 11 to 19 mV of threshold, and the
replica cascodes the same, so the shift cancels in the copy. The weight pair (source at s1 and s2,
0.22 to 0.33 V) gains 26 to 38 mV, which is common to both halves and cancels in the steered
current to first order. The replica diode of the bias cell (source at rd, 0.22 to 0.28 V) gains 24
to 32 mV, which adds to the stack that sets D and the data common mode.

.. include:: datasheet/published.rst

Against the published figures, the tap reaches 689 to 927 MHz of bandwidth (extracted), 0.17 to
0.68% THD at 100 MHz and 300 mVpp (extracted) and 3.86 mW at tt (extracted), where the published
circuit gave 103 MHz and 0.9% THD at 100 kHz from 0.52 mW.

Release
-------

``signoff run signoff/tap.toml --release`` ran in a clean clone of commit 5ce0aaf and exited 0.
Its last line was:

.. code-block:: text

    SIGNOFF OPEN tap (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The tap is released with one row unmet, and it is not signed off on that row. data_common_mode
settles at 0.494 V (ff_hot) to 0.601 V (ss_cold) against 0.70 to 0.80 V, because vcm is the triode
threshold plus its overdrive and the threshold alone moves 0.15 V over the corners. The locked row
names three recorded attempts as out of reach (``doc/attempts/``), so the release prints it with
its figure and ends SIGNOFF OPEN, never SIGNOFF PASS. Every other row of the specification and of
this project is met at every corner, and both planted faults are caught. The stretch rows are
printed and gate nothing: the 1 GHz bandwidth is missed at every corner (689 to 927 MHz), and the
noise is met (389 to 484 uVrms).
