==========================================
Least-overlap tables read under 25 percent
==========================================

:Block: logic (bench)

The first tables with the specification's least band overlap set at exactly 25 % of a step raised 31 overlap assertions in the model and failed the case (least_hold_700 by hand, before commit bc97cfd).

Cause
-----

The table generator sets the step ratio from the curve's reach between 0.35 and 0.80 V in logarithmic terms, while the model reads each band's reach on its linear grid and the step at 0.575 V. The two readings differ by 0.02 % of a step, so the model found 24.98 %.

Fix
---

The tables of the new least-overlap cases and of the position scan are set at 25.1 %, which the model reads as 25.08 to 25.11 %. A known-answer test reads each table's overlap as the model does.
