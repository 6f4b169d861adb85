Data common mode, attempt 2: shorter triode units
=================================================

A shorter NMOS has a higher threshold in this kit (0.34 V at L = 0.34 um, 0.46 V at 0.13 um), so
shorter triode units lift vcm at the same overdrive. This attempt shortened every triode unit of
the core and the replicas.

What was changed
----------------
Every triode unit of tap_core and the replica triode MR of tap_bias went from L = 0.4 um to
L = 0.2 um at the same current factor Kt, which made each unit 3.15 um wide. RD and every other
device were left as shipped.

Figures
-------
========================================  ==============================================
Quantity                                  Result
========================================  ==============================================
vcm, five corners                         0.583 V (ff_hot) to 0.700 V (ss_cold)
gain at full weight, five corners         0.978 to 1.269 V/V
output offset, 30 samples at tt           -10.0 / +10.8 mV (mean minus and plus 3 sigma)
feedthrough under mismatch, 30 samples    -7.76 % FS against the project's 5 % row
========================================  ==============================================

vcm reached the row only at ss_cold. The offset stayed inside its row, but the zero-weight
feedthrough under mismatch failed the project's feedthrough_mismatch row, because each replica
unit had a quarter of the shipped gate area and its threshold mismatch doubled.

Run
---
The breakdown bench run by ``signoff sim crossings/crossings.toml breakdown`` at the five corners
of the specification, and the offset and feedthrough benches of ``signoff/tap.toml`` with 30
fixed-seed mismatch samples at tt, all on the schematic cells of commit c1da9ac with the triode
lengths changed in the working tree (the variant was not committed). Recorded in
"Design failures", section "Data common mode", at commit e48ea94.

Outcome
-------
Reverted. The triode units stay at L = 0.4 um.
