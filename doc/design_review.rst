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
     - The model will carry both poles from the ``mirror`` block bench.
     - ``model_agreement`` row, open until the model is built.
   * - R7
     - A PRBS record that starts on its run of ones charges the coupling capacitors at the
       operating point, and the baseline drifts over the record.
     - minor
     - The data starts at zero differential, the weights ramp from zero in the first 20 ns, and
       the eye is judged after 0.5 us.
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
