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

Second review of the plan: findings R1 to R5
--------------------------------------------

The following table answers each finding of the second review (*Design
review of the plan of record*, section "Second review: after the whole
mirror schematic") with what the project did and the run or test that
shows it. Run R5 and run R6 are named in *mirror*, sections 10.3 and 6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - #
     - finding
     - answer
     - run or test
   * - R1
     - The trim sweep falls into gmin stepping where the selector drives
       M2's gate (30 to 118 s a sweep).
     - Two causes in the bench, both removed there (*mirror*, section
       10.2). The bits were decoded by ``floor()`` from a rounded node,
       so bit 0 went to 2 x VDD at even codes and the sweep landed on
       false points (A = -3.09 at code 2, tt, 27 C). With the bits right,
       a warm-started ``.dc`` still fell into gmin stepping wherever a
       bit falls, because the mirror's operating point does not survive
       the Newton iterations that the switches need (measured, not
       explained further). Each code is now a fresh operating point from
       node sets on every circuit node of the sample's own code-32
       solution: no point of the 129 runs needed gmin stepping. The
       same flawed decoding in ``benches/trim_select.sp`` is mended.
     - One run: sweep 6.0 s and search 0.95 s at tt, 27 C, 8.9 s and
       1.3 s at ss, -40 C (*mirror*, section 10.2; *CI budget*,
       section 4); run R5.
   * - R2
     - "The better of the last two codes" misses the best code.
     - The search (``sizing/trim_search.tcl``) brackets the crossing and
       keeps the better of the bracketing pair. On the review's table it
       picks 32 where the last-two rule gives 33.
     - ``tests/lib_trim_search.test`` (43 cases); trim_search_exact met
       in 120 of 120 samples, and the 9 nominal points agree too (run
       R5).
   * - R3
     - step_io_dip turns binding at layout with no pending key.
     - The locked pending row ``mirror:spec:step_io_dip*`` is in
       ``signoff/pending``. The row stays a stretch row until the layout
       exists, when it gets ``out_of_reach`` with the three records of
       *mirror*, section 9.
     - Not shown yet: the layout's landing (R2b).
   * - R4
     - The loop's margin at 100 pA is least at gain 0.1, which no row
       prints.
     - Own stretch row ``phase_margin_100p_low`` (100 pA, gain 0.1, the
       three temperatures at every corner).
     - Run R6: 23.1 to 27.4 degrees over the nine points, least at ff,
       85 C (23.13 degrees), so the stretch row misses.
   * - R5
     - A schematic regression of a met row passes CI.
     - Every row met on the schematic keeps a pending key for its own
       (layout) item only, so a ``/schematic`` miss fails the verdict.
       The fault "OTA compensation cap removed" is two ``[[fault]]``
       entries (phase_margin_1n and phase_margin_tuning_ends, each
       failing at all its points; phase_margin_1u holds at 58.9 degrees
       or more without C_G), and "M2 W halved" one (trim_corners).
     - A scratch copy with C_G shrunk tenfold (81.6 um to 25.8 um on a
       side), not committed: ``taskset -c 2-7 signoff run
       signoff/mirror.toml -j 6 --only spec`` on the content of 1b8107e
       fails ``phase_margin_1n/schematic`` at all 27 points (17.5 to
       42.4 degrees), which no pending row excuses, and ends SIGNOFF
       FAIL. The three fault entries are caught in run R6.
