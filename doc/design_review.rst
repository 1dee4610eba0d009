Design review: cases held for the plan
======================================

Cases from reviews of the plan that held, each in brief with what the
project did with it. The first round's findings (L1 to B3, *Design review of
the plan of record*) are answered row by row in ``doc/review.md``. The
findings R1 to R5 of the second review are answered in the table at the
end of this page.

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

   Held by reading the plan and the specification, and answered by a run
   on the schematic of the whole mirror (*mirror*, sections 3 and 9). The
   mirror holds the clamp MCL, an sg13_hv_pmos of 1/1 um with its source on
   IN, gate on VC, bulk on VDD and drain on G, the first stage's output, so
   that the current it takes from IN also raises Mo's gate. Its leakage at
   V(IN) = VC is at most 0.21 pA (ff, 85 C) against the 10 pA that 1 % of a
   1 nA input allows at gain 0.1. The step bench, run by
   ``signoff run signoff/mirror.toml`` on the content of ee6a8d6 over the
   nine corner and temperature points at gains 0.1 and 10, gives a peak
   V(IN) of 2.356 V for 10 to 100 nA and 2.507 V for 1 nA to 1 uA at
   ss, -40 C, and 1.669 V at power-up with 1 uA flowing (ss, 85 C), so IN
   stays inside the 3.3 V rating.

   Io is still cut off. With a 1 ns edge the dip of Io below its start
   misses its 1 % limit at all 36 points (99.9999 % for 10 to 100 nA at
   ss, -40 C, gain 0.1), because Mo keeps its pre-step current until G
   has risen, and S follows IN above OUT. The clamp's drain on G shortens
   the cut-off from 0.36 ms to 0.11 ms at tt, 27 C. With the drain on VSS
   the dip stayed within 1 % only for edges slower than about 33 ms.
   The study found no change within the architecture that meets the row at
   a 1 ns edge. The row ``step_io_dip`` records the miss, and
   ``r1:mirror:schematic`` in the pending list stays open on it.
