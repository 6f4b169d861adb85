Data common mode, attempt 3: shorter triode units with a larger overdrive
=========================================================================

This attempt combined the two earlier levers, the higher threshold of short triode units and a
larger overdrive, to centre vcm in the 0.70 to 0.80 V window.

What was changed
----------------
The triode units of attempt 2 (L = 0.2 um, 3.15 um wide, same Kt) with RD lengthened from 16 um to
22 um. A further variant took the triode units to L = 0.13 um with RD at 19 um.

Figures
-------
=====================================  =============================  ======================
Quantity                               L = 0.2 um, RD 22 um           L = 0.13 um, RD 19 um
=====================================  =============================  ======================
vcm, five corners                      0.630 V (ff_cold) to 0.732 V   0.662 to 0.830 V
gain at full weight, ff_hot            0.680 V/V                      not recorded
replica Vx against the core's          not recorded                   111 mV apart (ss_bcs_cold)
weight INL                             not recorded                   14 % FS (ss_bcs_cold)
bandwidth at ss_hot                    not recorded                   362 MHz
=====================================  =============================  ======================

With L = 0.2 um the gain at ff_hot fell under the 0.7 V/V gain row while vcm still missed the
window at ff_cold (0.630 V). The replica units were those of attempt 2, whose feedthrough under
mismatch had already failed, and this variant was not run with mismatch. With L = 0.13 um the
replicas left triode at the slow corners, which broke the INL and bandwidth rows.

Run
---
The benches of ``crossings/crossings.toml`` (breakdown for vcm, the gain and the replica Vx,
inl and ac for the INL and the bandwidth) run by ``signoff sim crossings/crossings.toml``, on the
schematic cells of commit c1da9ac with the triode lengths and RD changed in the working tree
(neither variant was committed). Recorded in "Design failures", section "Data common mode", at
commit e48ea94.

Outcome
-------
Reverted. The shipped design keeps L = 0.4 um and RD 16 um, with vcm at 0.494 V (ff_hot) to
0.601 V (ss_cold) and every binding row met.
