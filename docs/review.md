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
| B1 | trim budget left out the OTA's offset | the OTA's input pair is drawn as `common_centroid_pair` at 100 um2 a device (`ccp_n100_ring`, `ccp_p100_nring`); hand sigma(Vos) 0.990 mV (nmos) and 0.637 mV (pmos) from the kit's delvto; 40 extracted samples give 0.973 mV and 0.550 mV, and the rows `pair_offset_mismatch_n` and `_p` hold mean -/+ 3 sigma within +-4.08 mV and +-2.63 mV (clean-clone `.ci/run` at e3d7d8d; datasheet *Common-centroid pair and NWell guard ring*, sections 6 and 7). The nmos pair's 0.99 mV leaves about 1.66 mV of the 2 mV target for the load | in part: the whole OTA's offset and the trim bench over 40 samples not yet (R1d, R2) |
| B2 | fault "M2 W halved" still trimmable at -40 C | the trim ladder `rpl_64_1x1285` (64 rppd units of 400 Ohm, I_L = 1 uA) is signed off; its step is 0.3666 to 0.4341 mV over every corner at -40, 27 and 85 C, so 31 steps up reach 11.36 to 13.46 mV and 32 steps down 11.73 to 13.89 mV (row `ladder_step`, clean-clone `.ci/run` at e3d7d8d; datasheet *rppd ladder rppd_ladder*, section 7). The fault needs n UT ln 2 upward, 15.4 mV or more at -40 C with the plan's n, so it lies at least 1.9 mV past the widest upward range (ss, -40 C), less about 0.14 mV for the kit's +1 % mean step in mismatch samples | in part: the margin with the characterised n (R1c) and the fault's run at 9 points (R2b) not yet |
| B3 | CI estimate left out stretch rows, faults, a second sign-off | `docs/budget.md`: measured seconds of each check of this release's `signoff run`s and the wall time of `.ci/run` (206 s on 2 cores, clean-clone `.ci/run` at c314d11); `make test` runs each configuration once | in part: the whole mirror's first sign-off timed on 2 cores not yet (R2a) |
