Design review
=============

The plan of the tap was read before any design work by reviewers who had no part in it, and each
fault below was shown by a failing case worked by hand. The table keeps each fault, how the design
answers it and the run of this project that covers it. A run named here is a bench of
``signoff/tap.toml``; you can repeat any of them with ``make bench-NAME CORNER=...``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case in the plan
     - Severity
     - Fix in the design
     - Run that covers it
   * - R1
     - The bias OTA compared two nodes near the triode Vds (60 to 90 mV), where no five-transistor
       OTA has room, so vcm stuck near 0.5 V.
     - blocking
     - iref flows down a diode-connected NMOS and RD into the replica triode drain, and an
       NMOS-input OTA compares the top of that stack (about 0.56 V at tt) with vcm. Long-L input
       devices in weak inversion leave the tail node near 0.2 V.
     - ``bias_loop`` (phase margin) and ``startup`` at every corner.
   * - R2
     - A plain PMOS mirror loads pp with about 0.8 pF and puts the tap bandwidth under 600 MHz at
       ss_hot after extraction.
     - blocking
     - Split-gate mirror: the diode device's gate is fed through an rppd of 1.4/gm, so pp carries
       the output gate, the diode drain and the cascode drains only.
     - ``ac`` at every corner (bandwidth row) and the ``mirror`` block bench, which prints the pp
       and output poles.
   * - R3
     - The offset budget left out the per-instance length and width draws and undercounted the
       loads, for 14 to 23 mV at 3 sigma.
     - blocking
     - Matched devices are separately instanced units: 4 for each triode device and cascode, 8 for
       each mirror device, and 4 rppd units for each load. The mirror needed 47 um2 a device
       rather than 25 um2.
     - ``offset`` row, 30 fixed-seed mismatch samples at tt.
   * - R4
     - Gain was expected to be lowest at ss_hot, near the 0.7 limit, and the replica could leave
       triode at full weight with bcs passives.
     - serious
     - The kit's threshold at L = 0.34 um is 0.34 V, so vcm settles near 0.56 V rather than 0.75 V.
       The design runs a larger weight swing (dI/I0 near 0.6) with wide weak-inversion cascodes
       and replicas of one full core unit (K = 4). The lowest schematic gain is at ff_cold, not
       ss_hot.
     - ``ac`` gain row at every corner. The crossings with swapped passives are not run yet and
       stand in the open list.
   * - R5
     - At ss_cold the core cascode Vds fell under its own need at the data peak, and the replica
       cascode sat at a different Vds from the core, so DIBL moved Vx.
     - serious
     - Long (0.5 um) cascodes in weak inversion (gm/ID near 17), whose replica drain sits at
       0.3 to 0.45 V, close to the core's pp.
     - ``thd`` at every corner, ``inl`` at every corner.
   * - R6
     - The mirror and output poles lie within a factor of two, so a one-pole model misses the
       bandwidth by 20% or more.
     - serious
     - The model carries both poles, the pp pole and the output pole, each fitted to the
       magnitude of its own transfer in the ``model`` bench, where tap_mirror is driven through
       the core's cascode drains. Its bandwidth is within 1.0 to 3.5% of the whole tap's.
     - ``model_agreement`` row at every corner.
   * - R7
     - A PRBS record that starts on its run of ones charges the coupling capacitors at the
       operating point, and the baseline drifts over the record.
     - minor
     - The data starts at zero differential, the weights ramp from zero in the first 20 ns, and
       the eye is judged from 0.2 us over one PRBS7 period.
     - ``prbs`` at every corner.
   * - S1
     - With K = 10 the replica units are so small that their mismatch alone moves the two
       converters' Vx apart by about 8% of the full-weight difference at 3 sigma, against the
       5% that -26 dB of feedthrough allows, and no row sees it because feedthrough is simulated
       without mismatch.
     - serious
     - Each replica is one whole core unit (K = 4), and the weight-path mirrors are wide. A row
       of this project holds the zero-weight feedthrough under mismatch.
     - ``feedthrough_mismatch`` row, 30 fixed-seed mismatch samples at tt.

Review of the first cut
-----------------------

The landed first cut was simulated at conditions outside its four corners, and its plan for the
next steps was read against the requirements. Each fault below was shown by a failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Run that covers it
   * - G1
     - The full-weight gain fell with supply, temperature and sheet resistance, and the corners
       paired fast only with cold: 0.692 at tt, 1.32 V, 85 C, 0.617 at ff, 1.32 V, 85 C with
       wcs passives, and 1.22 at ss, 1.08 V, 0 C with bcs passives, a spread of 2.0.
     - blocking
     - A fifth corner, ff_hot (ff, 1.32 V, 85 C, wcs). The stack feed copies iref exactly (G2),
       and the core was resized: 0.751 (ss_cold) to 0.995 V/V (ff_cold) over the five corners
       and seven crossings, a spread of 1.32, with 0.795 at ff_hot.
     - ``ac`` gain row at ff_hot; ``make crossings`` (doc/crossings.rst).
   * - G2
     - The bias stack feed was an NMOS mirror whose drain followed vdd, so it carried 1.00 to
       1.30 times 4 iref and D followed the supply.
     - serious
     - Two stacked diodes carry iref, and the feed's bottom units copy them through cascodes at
       the reference's own Vds: 0.987 to 1.026 times 4 iref over twelve conditions. D still
       follows the rppd sheet resistance, because iref is a fixed bench current, and the
       diode's share of D is kept small by a deep weak-inversion diode.
     - ``breakdown`` bench of ``crossings/crossings.toml`` (stack_ratio, feed_ratio, d_v).
   * - G3
     - A 3-sigma row was judged only on the bounds it had, so a mean of -2 mV with 3 sigma of
       14 mV would pass at -16 mV.
     - serious
     - The offset row holds min -15 and max 15 mV, and the feedthrough_mismatch row min -5 and
       max 5% FS.
     - ``offset`` and ``feedthrough_mismatch`` rows, 30 samples at tt.
   * - G4
     - ``make prbs`` in a clean clone inside a new virtual environment stopped with "No module
       named 'numpy'", because only .ci/run installed the packages.
     - serious
     - A ``deps`` target, which every README command needs, checks ngspice, signoff and the kit
       and installs requirements.txt into the running python3 when a package is missing.
     - ``make prbs`` and ``make check`` in a clean clone inside a new virtual environment.
   * - G5
     - The 0.75 V data common mode of the specification sat at 0.56 V and no row held it.
     - serious
     - A row holds vcm at 0.70 to 0.80 V at the five corners. It is not met (0.494 to
       0.601 V) and stays open after three recorded attempts (doc/failures.rst).
     - ``data_common_mode`` row (``bias_loop.vcm_v``).

Ways to a 0.75 V data common mode
---------------------------------

vcm is the triode threshold plus its overdrive. Three ways were estimated before any was tried.

Shorter triode units raise the threshold: 0.367 V at L = 0.2 um and 0.448 V at 0.13 um against
0.293 V at 0.34 um (tt). Kt must stay where it is, so the unit area falls with L squared: a
quarter of it at 0.2 um, which roughly doubles the threshold mismatch of the replica units that
set the feedthrough under mismatch, and the 2 nm length draw weighs twice as much.

A larger overdrive at the same length means a larger D or Vx0. The gain goes as 1/D, so the
0.19 V needed at tt would cost about half the gain, more than the accurate feed freed, and a bleed
of 20% at pp and pn would return only a quarter of it while adding offset and about 0.4 mW.

A lifted source node adds a fixed voltage but does not narrow the spread. The threshold moves
0.15 V over the five corners, and the overdrive moves against it by only 0.04 to 0.05 V, so a
0.1 V window cannot be met by any fixed shift. The lift would also take 0.15 to 0.2 V that the
cascodes do not have at ss_hot.

Shorter units were the most promising and were tried first with a larger overdrive. The attempts
and their figures are in doc/failures.rst under "Data common mode".

Review of the changed bias cell
-------------------------------

The new reference and stack feed change the bias structure, so the changed plan was read by one
reviewer who had only the requirements, the locked limits and the plan, and who worked failing
cases by hand without simulation. The reviewer found no fault in the stack feed's copy, the OTA's
headroom, the loop's stability (about 65 to 70 deg by hand) or its start-up, and estimated the
power at 4.1 to 4.5 mW.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - B1
     - The narrow weight pair leaves the split tails at 0.06 V of Vds at ss_cold, under
       saturation, so they carry 0.85 times 4 iref, D in the core rises by 4 to 14% and the
       output common mode spreads to 0.25 to 0.42 V.
     - serious
     - Not fixed. The narrow pair is what holds the INL under 3% at ss_bcs_cold, and the gain
       and INL rows are met at every condition with the tails as they are. The output
       common-mode aim of 0.30 to 0.40 V is missed at the slow corners and at ff_hot, and the
       misses are written in doc/crossings.rst.
     - ``breakdown`` (tail_ratio, tail_vds_v, ocm_v) and ``inl`` in ``make crossings``.
   * - B2
     - By hand, the triode units at Vx0 = 0.106 V and D = 0.157 V reach the edge of triode at
       full weight and a 75 mV data trough, for about 5% FS of INL at a hot corner.
     - serious
     - Not seen in simulation: the INL is at most 2.62% FS (ss_bcs_cold) and the THD at most
       0.69% over the five corners and seven crossings, and every replica stays within 6% of its
       core's Vx split. No change.
     - ``inl`` and ``thd`` at every corner and crossing.
   * - B3
     - The data common-mode row is unmet (0.46 to 0.61 V against 0.70 to 0.80 V). Holding the
       gain row bounds D, and with it vcm, well under 0.70 V at the fast hot corners.
     - blocking for a release
     - Three attempts are recorded in doc/failures.rst, and the row stays in signoff/pending
       with its best figure.
     - ``data_common_mode`` row.

Layout
------

tap_core and tap_mirror are drawn by ``layout/tap_core.py`` and ``layout/tap_mirror.py`` from the
kit's PCells, and every whole-tap bench of ``signoff/tap.toml`` simulates their C-only extraction
with tap_input and tap_bias as schematics. Figures below come from ``signoff run
signoff/tap.toml`` and ``signoff run signoff/drawn.toml`` on commit a94c44a, and the wiring
capacitances from ``signoff extract signoff/drawn.toml`` on the same layouts. signoff labels the
rows "met on the schematic" there, because two blocks stay schematic.

R2, pp capacitance. The extraction adds 42.6 fF of wiring to pp in the core (the cascode drain
strips and the pp bus across the array) and 61.4 fF in the mirror, of which 22 fF couples to
diodep, which carries nearly the same signal. The mirror's tracks are grouped by phase, so pp
and pn share only 1.2 fF. The drawn.toml row on tap_mirror gives a pp pole of 1722 MHz at ss_hot
(1888 MHz at tt) with the bench's 100 fF of core drains, against the plan's 1.5 GHz, and the tap's
bandwidth is 689 MHz at ss_hot against 715 MHz on the schematic with estimated loads.

R3, unit matching. Each matched group is common-centroid with a dummy at each end of its row. The
16 triode units and the 16 cascode units stand in columns in the order 1a 2b 1b 2a 2a 1b 2b 1a,
twice, so each converter and each data side has its centroid in the middle of the array, with a
replica stack at each end beside the units it copies. The tails are four rows in ABBA and BAAB
order, the weight pair is ABBA, and the 32 mirror units stand in four rows in which every device
has two units, mirrored about the middle. The offset with the kit's mismatch on the extracted
cells is 7.7 mV at 3 sigma (30 samples at tt), against 7.4 mV on the schematic.

S1, weight-path symmetry. The weight path is mirrored about the middle of the core: PMOS rows
MPR1 MPW1 MPW2 MPR2, g1 and d1 trunks on the west side and g2 and d2 on the east, and the two
decoupling capacitors at mirrored places. Extraction gives g1 and g2 93.7 and 93.8 fF, d1 and d2
64.4 and 64.1 fF, wp and wn 22.5 and 22.6 fF, gp and gn 26.0 and 26.2 fF, and pp and pn 42.6 and
42.7 fF in the core. The feedthrough is -60.1 dB at worst (ff_hot) without mismatch, and the
feedthrough under mismatch is -3.6 to +3.8% FS at 3 sigma, against 5%.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Run that covers it
   * - G6
     - Once the core is drawn, every bench simulates its extraction, so the planted fault that
       edits ``cells/tap_core.spice`` alone is no longer seen, and a fault in a layout script
       changes nothing unless the GDS is built again.
     - blocking
     - The converter-2 fault patches the schematic and the layout script together, with
       ``build = "make layout"``, so LVS matches and the feedthrough row fails on the extracted
       netlist. A second fault, in ``signoff/drawn.toml``, straps one converter-2 cascode unit to
       pp in the layout alone, and LVS fails. ``tests/faults/make_patch.sh`` writes both patches,
       and CI checks that they are current.
     - faults check of ``signoff run`` on both configurations.
   * - G7
     - Extraction costs gain and bandwidth, so a schematic at the bare limits would miss them.
     - serious
     - The schematic aims were 0.75 V/V at ff_hot and 700 MHz at ss_hot (0.795 and 715 MHz were
       reached). Extracted, the worst gain is 0.744 V/V (ss_cold) and 0.788 at ff_hot, and the
       bandwidth 689 MHz at ss_hot, so every row keeps its margin.
     - ``ac`` at every corner of ``signoff/tap.toml``.
   * - G8
     - The kit's deck passes an N+ row tied at one end, which LU.b does not allow.
     - serious
     - ``layout/rules.py`` measures LU.b (the worst distance from any part of an N+ area to a
       substrate tie) and the wide-line spacings of Metal1 to Metal5 and TopMetal2 on each built
       GDS. Its pytest cases draw a passing and a failing layout for each rule, among them a
       60 um row tied at one end.
     - ``make rules`` in CI (10.8 um worst LU.b distance in tap_core, no N+ outside a well in
       tap_mirror) and ``tests/test_rules.py``.

Model
-----

The behavioural model in ``model/`` takes every parameter from block runs of the ``model`` bench
at the corner that signoff sets, on the extracted core and mirror. Its figures below come from
``signoff sim signoff/tap.toml model`` at the five corners on commit 71044b1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Run that covers it
   * - G9
     - Parameters from unloaded blocks: the input network alone gives a_in of 0.989 against
       0.788 when it drives the core's gates (tt), so the model's gain would be 25% high, and
       the 100 fF of the ``mirror`` bench in place of the core puts the pp transfer's -3 dB point
       at 1895 MHz against 1173 MHz with the core's drains on pp.
     - serious
     - Each block of the model bench is loaded by its next stage: tap_input drives the core's
       gates, the core drives tap_mirror, and the mirror's outputs carry 200 fF. A row of this
       project holds the model's 10 MHz gain within 5% of the whole tap's. The gain agrees
       within 0.14 to 0.22% and the bandwidth within 1.0 to 3.5%.
     - ``model_gain_agreement`` and ``model_agreement`` rows at every corner.

Review of the released tap
--------------------------

The landed tap, with tap_core and tap_mirror drawn, was read as a designer would at a review:
netlists, sizing report, layout pictures, the ac response and eye plots, and the figures of a
clean-clone CI run and a release run. Its three faults are below. Since then every leaf cell is
drawn, and the whole tap is assembled in one GDS by ``layout/tap.py`` and judged by
``signoff/assembly.toml``. The assembly figures come from ``signoff run signoff/assembly.toml``
on commit 5ce0aaf, the release figures from ``signoff run signoff/tap.toml --release`` in a
clean clone of the same commit, and the margins from ``make size`` and the ``bias`` bench of
``signoff/drawn.toml`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Run that covers it
   * - H1
     - The wiring between the four cells was in no extraction. gp and gn run from tap_input to
       the triode gates, where every 10 fF costs about 1% of gain through the input divider,
       and pp and pn carry the mirror pole.
     - serious
     - tap_input and tap_bias are drawn, and ``layout/tap.py`` places the four cells and draws
       every wire between them, each pair routed mirror-wise on Metal5 with equal lengths (gp
       and gn 53.3 um, pp and pn 24.6 um). The extraction of the whole tap adds 8.5 fF to each
       of gp and gn and 2.6 fF to each of pp and pn over the leaves alone. The assembled tap's
       bandwidth is 817.6 MHz at tt, 685.9 MHz at ss_hot and 812.3 MHz at ff_hot, against
       821.1, 688.6 and 815.8 MHz with the four leaves extracted apart (the release run).
     - ``assembled_bandwidth`` at tt, ss_hot and ff_hot in ``signoff/assembly.toml``, with its
       DRC and LVS.
   * - H2
     - Thin device margins: the OTA input pair had 15 mV over Vdsat at ss_hot, the weight tails
       run 9 to 53 mV under Vdsat at tt, ss_hot and ss_cold, and the triode devices keep 14 mV
       of triode margin at the data peak at ff_cold. Extraction of tap_bias could use up the
       first.
     - serious
     - ``make size`` now takes each drawn cell's port capacitance from its extraction, and the
       ``bias`` bench prints the OTA pair's drain voltages on the extracted cell. A C-only
       extraction leaves the operating point where it was, so the margins stay: MA1 has 13.2 mV
       over Vdsat at ss_hot in simulation (15 mV in the tables), the weight tails -9 to -53 mV
       and the triode devices 15 mV at ff_cold. The loop's phase margin moved from 71.4 to
       70.6 deg at tt and from 71.5 to 70.8 deg at ss_hot, and start-up from 0.97 to 0.98 us at
       tt, so no row moved and no device was resized.
     - ``bias_stability`` and ``startup`` at every corner on the extracted tap_bias; the
       ``bias_feed_copy`` row of ``signoff/drawn.toml``; the sizing report in CI.
   * - H3
     - The locked texts said "(schematic)" for rows that run on extracted cells, and the release
       failed on a row whose three attempts were recorded but not named as out of reach.
     - minor
     - The locked file now says that the specification judges thd, inl, offset and power in
       schematic and that the drawn cells run extracted, and ``data_common_mode`` names its three
       attempt records under doc/attempts/ as out of reach.
     - ``signoff run signoff/tap.toml --release``.

Review of the equalizer plan
----------------------------

The plan of the adaptive three-tap equalizer was read once against the specification and the
released tap, and each fault below was shown by a failing case worked by hand. A run named here
is a bench of ``signoff/ffe.toml`` or a case of ``tests/``; a step named as later is not built
yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Run that covers it
   * - E1
     - The released tap_mirror holds its own 490 ohm pair, so three taps and a summing pair put
       122 ohm on the node and the main tap's gain falls from 0.744 to 0.19 V/V at ss_cold.
     - blocking
     - A load-free output mirror cell, 1:1 for the main tap and 1:3 for the side taps, and one
       summing load with the only 490 ohm pair. The model sums the three taps' currents into
       that one pair, with the side taps at a third.
     - The ``adapt`` bench, whose tap poles come from a block run of the core and mirror loaded by
       the equalizer's node. The gain and common-mode rows of the equalizer on transistors come
       with the summing load (later step).
   * - E2
     - A bleed for two full taps adds 110 to 170 fF, the node reaches about 305 fF and the
       bandwidth falls under 600 MHz at ss_hot; the adapted eye would be judged on the tap's
       200 fF bench node instead.
     - serious
     - Side taps at 1:3, a bleed of about 0.47 mA that copies their DC, and a node of at most
       200 fF from sized devices. The ``adapt`` bench loads the mirror with 155 fF a side beside
       the mirror's own drains and states it (``node_load_ff``).
     - ``adapted_eye`` at every corner; the summing bench that prints the node capacitance
       comes with the summing load (later step).
   * - E3
     - The update w += mu sign(e) d climbs the error, the main tap and dLev share one product
       with no fixed scale, and a wrapping accumulator jumps from full positive to full negative
       code.
     - blocking
     - The side taps descend the error and dLev follows the main cursor, the main tap holds its
       fixed full positive code from reset, and every accumulator saturates. The model, the
       logic and its vectors share the rule of ``model/lms.py``.
     - ``lms_bench`` (model against the RTL, bit for bit); ``adapted_eye`` from reset at every
       corner; ``tests/test_adaptive.py`` (zero-forcing codes on a known three-cursor channel,
       saturation at the code end) and ``tests/test_lms.py`` (hand-worked updates with
       saturation at both ends).
   * - E4
     - One error slicer at a fixed +dLev cannot compare against d dLev, so updating on every
       bit turns the side taps into a random walk; a model that computes sign(y - d dLev) would
       pass with an error the circuit cannot make. The dLev DAC's 0.6 V common mode would leave
       a PMOS reference pair about 0.38 V of Vsg at ss_cold.
     - serious
     - Only bits with d = +1 update, against +dLev, in the model, the logic and the vectors
       alike. The dLev DAC's output sits at the slicers' 0.35 V input common mode.
     - ``lms_bench`` and ``adapted_eye``; the slicer bench on transistors comes with the slicers
       (later step).
   * - E5
     - The delay budget was off by two: 26 first-order stages give 425 MHz after two UI, and
       even 600 MHz costs about 11% of eye.
     - serious
     - The first-order cascade is ruled out, and the model study sets the delay budget before
       the topology is chosen. The study found the plan's 25% and 0.94 GHz short of the 110 mV
       aim (104.2 mV worst), so the budget is 15% and 1.25 GHz (116.7 mV worst).
     - doc/equalizer_budget.rst (``make study``); ``adapted_eye`` with the delay sections at the
       edge of that budget, both forms and both signs of the error.
   * - E6
     - A continuous pre tap beside held main and post taps cannot be lined up: a master-slave
       section's output holds x(n) from just after its sampling edge until the next, while a
       continuous pre tap reaches x(n+1) only at that next edge, so no sampling phase catches
       all three products settled. The model had hidden it by centring each held value half a
       UI later than a section can.
     - blocking
     - All three taps take held data from three sections that step on the same edge, so the
       taps hold x(n+1), x(n) and x(n-1) together. The model takes exactly that form
       (``model/delay.py``, ``model/adaptive.py``) and the study was rerun before any
       transistor.
     - doc/equalizer_budget.rst (``make study``); ``tests/test_adaptive.py`` (the three held
       taps on one edge); ``equalizer_function_tt`` and ``equalizer_decisions`` on transistors
       in the ``equalizer`` bench.
   * - E7
     - A source follower in the shared substrate keeps at most about 0.90 of its input near
       0.35 V, so a plain section keeps about 0.88 and the main tap behind two sections sees
       about 0.77 of its data.
     - serious
     - The section's NMOS followers sit in their own isolated well with the body on the source,
       and a small cross-coupled pair restores the rest; the section's gain is a row at every
       corner and its budget (at least 0.85, with 700 ps of settling) comes from the rerun
       study, which carries it into ``adapted_eye``.
     - ``hold_gain`` on the ``hold`` bench; ``adapted_eye`` at the edge of the section budget;
       ``equalizer_function`` on transistors.
   * - E8
     - A bleed that removes only the side taps' DC leaves the node carrying the main tap's
       current on 490 ohm as the released tap does, which puts the node outside 0.30 to 0.40 V
       at ss_cold and ff_hot and the error slicer's two pairs apart.
     - serious
     - A common-mode loop in sum_load trims the bleed to vref, which the level DAC's divider
       sets at the middle of refp and refn; the loop is broken at its one feedback point
       (vctl to vbl, wired in the parent) for its phase margin.
     - ``equalizer_common_mode_stability`` (``sum_loop`` bench, both slicers on the node);
       ``node_common_mode_low`` and ``_high`` on the ``sum_node`` bench; the node's common mode
       printed by the ``equalizer`` bench.
   * - E9
     - The flow times d and e as arriving 0.10 to 0.40 ns after the logic's clock, and a slicer
       asked only for a decision before the next capture edge could arrive later than that
       without the equalizer bench seeing it, because the bridges delayed clock and data alike.
     - serious
     - The slicer's rows are its clock-to-pin delay within 0.10 to 0.40 ns with 5 mV and with
       150 mV at its input, and the d and e bridges of the ``equalizer`` bench carry 0.40 ns
       more than the clock's, so a late slicer moves the captured decisions a bit and fails.
     - ``slicer_delay`` and ``slicer_delay_full`` on the ``slicer`` bench; ``equalizer_decisions``;
       ``tests/test_equalizer.py`` (a decision one edge late is counted).
   * - E10
     - The whole equalizer has about seven times the devices of the tap's eye bench, and a
       100-bit run-in moved the codes by at most 1.5 LSB, so a long run bought nothing and
       could not fit CI.
     - serious
     - 20 bits of reset, 30 to settle and one judged PRBS7 period of 127 bits, start codes from
       the model at the same corner, the time step chosen by halving it at tt, and the bench's
       CPU time printed.
     - the ``equalizer`` bench's ``cpu_s`` and ``time_step_ps``; the time of each configuration
       printed by ``make signoff`` in ``.ci/run``.
