Design review: cases held for the plan
======================================

Cases from reviews of the plan that held, each in brief with what the
project did with it. The first round's findings (L1 to B3, *Design review of
the plan of record*) are answered row by row in ``docs/review.md``.

Second review of the plan
-------------------------

1. **An upward step of Iin drives IN above VDD.** (Plan sections 3.1 and
   3.3.) At unity gain, with Iin stepped from 10 to 100 nA, the output sink
   Mo still carries about 30 nA when the step arrives; S rises, M2 and MK
   turn off, and the excess charges IN and S. The fixed-bias first stage
   slews at about 0.2 V/ms, so G needs about 0.2 ms to rise the 40 mV that
   Mo needs; by then some 8 pC has gone into about 2.5 pF, enough to drive IN
   to the 3.3 V rail or past it, and Io falls to nearly zero while it should
   rise tenfold. No binding row sees it: the clamp row is DC and settling is
   a stretch row.

   Held by reading the plan and the specification; not simulated here,
   because the OTA and the whole mirror are not built yet (the core alone
   with an ideal amplifier cannot slew). What the project did: the rule is
   in the mirror's description (README: a low-leakage clamp at IN, such as
   a PMOS with source on IN, gate on VC and drain on VSS, its leakage
   counted in the linearity budget, peak V(IN) printed for upward steps and
   power-up with Iin flowing), and the case is on the pending list in the
   row ``r1:mirror:schematic``, which stays open until the schematic holds
   the clamp and the step bench shows IN held.
