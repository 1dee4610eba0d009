# Answers to the design review

One row for each finding of *Design review of the plan of record*, with the
test or run of this project that answers it, or "not yet" and the part that
will answer it. Cases of later reviews are in `doc/design_review.rst`.

| # | finding (short) | answered here by | state |
|---|---|---|---|
| L1 | loop model left out gms; low-gain loops oscillate | the keeper MK is drawn and signed off in `mirror_core` (400/1 um, gate VC, drain VDD, source S); the loop bench and the hand formula need the whole mirror | not yet: `loop` bench (R1d on the schematic, R2a extracted); loop arithmetic in `sizing/` (R1c) |
| L2 | 50 dB first stage breaks linearity | `core_lin` gives the devices' share with an ideal amplifier: worst 0.5985 % at ss/-40 C, gain 10, against the devices' 0.8 % (clean-clone `.ci/run` at 74a402d; `docs/mirror_core.md`) | not yet for the OTA: its open-loop gain bench at 9 points and `lin` on the mirror (R1d, R2a) |
| L3 | wrapped phase passes a negative margin | | not yet: the loop-probe method and its tests (R1d) |
| L4 | trim search steps past code 63 | | not yet: trim search and its tests (R2b) |
| L5 | trim rows cost an hour of CI | `docs/budget.md` holds the measured seconds of this release's runs | not yet: one trim run timed on the extracted mirror (R2a/R2b) |
| O1 | no break point for the loop probe | `mirror_core` brings S out as its own port; the mirror's SO port comes with the OTA | not yet: `loop` on the extracted mirror (R2a) |
| O2 | dummies beside a drain leak at 85 C | the pattern refuses a drain beside a dummy (`lib/pattern.tcl`; tests `lib.test`, the O2 walk over every slot of `mirror_core` and the primitive instances, and the extraction test in `layout.test` that every dummy has both diffusions on S); `core_lin` at ff/85 C, gains 0.1 and 1 (0.348 % and 0.0019 %, against the review's 0.5 %; clean-clone `.ci/run` at 74a402d, `docs/mirror_core.md`) | answered for the core; `lin` on the whole mirror at ff/85 C not yet (R2a) |
| O3 | the paper's delay expression does not fit | | not yet: delay code and the `.tran` bench (R1c) |
| B1 | trim budget left out the OTA's offset | the interdigitated pair's mismatch row (`pair_ratio_mismatch`, `docs/primitives.md`) checks the kit's mismatch model on an extracted pair | not yet: common-centroid pair (R1b), trim bench over 40 samples (R2) |
| B2 | fault "M2 W halved" still trimmable at -40 C | | not yet: characterised n and fault margin (R1c), the fault's run at 9 points (R2b) |
| B3 | CI estimate left out stretch rows, faults, a second sign-off | `docs/budget.md`: measured seconds of each check of this release's `signoff run`s and the wall time of `.ci/run`; `make test` runs each configuration once | in part: the whole mirror's first sign-off timed on 2 cores not yet (R2a) |
