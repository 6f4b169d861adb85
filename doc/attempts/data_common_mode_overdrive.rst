Data common mode, attempt 1: larger overdrive
=============================================

The data common mode vcm is the replica triode's threshold plus its overdrive. This attempt
raised the overdrive to lift vcm toward the 0.70 to 0.80 V of the specification's data common
mode row, keeping the triode units at L = 0.4 um.

What was changed
----------------
The bias cell's replica resistor RD was lengthened from its shipped 16 um (2.1 kohm) to 20 um, so
that D = Vov - Vx0 = I RD and with it the triode overdrive grew. Nothing else in the
four cells was changed.

Figures
-------
With RD at 20 um, over the five corners and the seven crossings:

========================  ==========================================
Quantity                  Result
========================  ==========================================
vcm                       0.488 to 0.648 V
gain at full weight       0.530 V/V (ss_cold) to 0.702 V/V
gain at ff_hot            0.563 V/V
========================  ==========================================

The gain row (at least 0.7 V/V) failed at four of the five corners, because the gain goes as
1 / D at a fixed weight current swing, and vcm still missed the row at every corner.

Run
---
The breakdown bench (``benches/breakdown.sp``) run by ``signoff sim crossings/crossings.toml
breakdown`` at the twelve conditions of ``crossings/crossings.toml``, on the schematic cells of
commit c1da9ac with RD changed in the working tree (the variant was not committed). The figures
were recorded in "Design failures", section "Data common mode", at commit e48ea94.

Outcome
-------
Reverted. RD stays at 16 um.
