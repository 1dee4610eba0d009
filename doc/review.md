# Answers to the design review

One row for each finding of *Design review of the plan of record*, with the
test or run of this project that answers it, or "not yet" and the part that
will answer it. Cases of later reviews are in `doc/design_review.rst`.

## 1. Findings

The following table gives each finding and its state.

| # | finding (short) | answered here by | state |
|---|---|---|---|
| L1 | loop model left out gms; low-gain loops oscillate | the keeper MK is drawn and signed off in `mirror_core` (400/1 um, gate VC, drain VDD, source S). The loop arithmetic with gms = n gm and the keeper is product code (`sizing/loop.tcl`; *Sizing of the trimmable mirror*, section 5): with gm_a/C_G = 2400 rad/s the least margin over the rows' points is 70.2 degrees (1 nA, gain 0.1, ss, 85 C), and 45 degrees holds up to 8.87e3 rad/s. The keeper is not a unity copy: with its drain at VDD it carries 1.46 to 1.75 times Iin (`kdd`, section 2). Against `loop_ideal` (mirror_core schematic, ideal single-pole amplifier, 1 nA, gain 0.1, tt 27 C): PM 55.39 degrees simulated, 55.43 predicted; crossover 1341 Hz and 1339 Hz; with K = 1 the arithmetic gives 42.9 degrees (`tclsh tests/loop_hand.tcl` at e860851) On the schematic of the whole mirror, with the Tian probe between SO and S, the margin is at least 66.4 degrees over the 72 binding points (ff, 85 C, 1 nA, gain 0.1; `signoff run signoff/mirror.toml` on the content of ee6a8d6, *mirror*, section 6). There the loop bench agrees with the arithmetic of the plan's section 3.3 fed from its own operating point at tt, 27 C, 1 nA, gain 0.1: loop gain 47198 against 46811, crossover 661.1 Hz against 658.7 Hz, the -135 degree point 1612 Hz against 1656 Hz, margin 68.91 against 69.11 degrees (`tclsh tests/mirror_loop_hand.tcl` at 3e0eef4, *mirror*, section 4.2). The plan's crossover takes Mo at M1's slope factor and reads 11 % high there (Mo's source is on VSS), on the safe side | in part: extracted (R2a) |
| L2 | 50 dB first stage breaks linearity | `core_lin` gives the devices' share with an ideal amplifier: worst 0.5985 % at ss/-40 C, gain 10, against the devices' 0.8 % (clean-clone `.ci/run` at 74a402d; *mirror_core*). The rows of `mirror_ota` in the sign-off: A1 at least 76.58 dB at 36 points, Iin 1 nA and 1 uA at gains 0.03 and 30 (ff, 85 C, 1 nA, gain 0.03; `signoff run signoff/mirror.toml` on the content of ee6a8d6, *mirror*, section 6); A1 equals gm times the output resistance read from the op within 0.3 % at tt, 27 and 85 C (`tclsh tests/ota_gain_hand.tcl` at 343eb15). `lin` on the whole mirror's schematic: worst 0.610 % at gain 10, ss, -40 C, 0.364 % at gain 0.1 and 0.0329 % at gain 1 (`signoff run signoff/mirror.toml` on the content of ee6a8d6, *mirror*, section 6) | in part: the rows are stretch until `mirror_ota` and the mirror are laid out (R2a) |
| L3 | wrapped phase passes a negative margin | the loop-probe method `benches/loop_probe.inc`: a Tian probe between SO and S, T = -1/(1 - 1/D) from a voltage and a current injection, the phase unwrapped with `cph` from a clean start within 3 degrees of 0, PM = 180 + phase at the first downward unity crossing in (-180, 180]; no crossing, an unclean start or a phase step of 90 degrees below the crossing voids the run. `tests/lib_loop_probe.test` (30 cases, `taskset -c 0,1,2 tclsh tests/lib_loop_probe.test` at 7dbfafb): a two-pole loop reads 51.900 degrees against 51.900 by hand, a three-pole loop -33.983 against -33.984 (negative, not 360 minus it), a loop with no crossing voids, and the Tian reading agrees with a direct break within 0.1 degree. The `loop` bench on the whole mirror's schematic reads the locked margin rows with this method at all 72 binding points and the 18 wide points, every run with a clean start (`signoff run signoff/mirror.toml` on the content of ee6a8d6, *mirror*, section 6) | answered on the schematic; the extracted mirror in R2a |
| L4 | trim search steps past code 63 | `sizing/trim_search.tcl` probes codes 0 and 63 first; where both lie on one side of 1 it returns the end code nearer 1 with a `saturated` flag and never asks for a code outside 0..63. Its tests (`tests/lib_trim_search.test`, 43 cases) hold tables all below and all above 1, each rising and falling with the code. Under the fault "M2 W halved" the `trim` bench ends at code 63, saturated, and prints its error at all 9 points, 15.4 to 32.7 % (`signoff run signoff/mirror.toml` on the content of 28ed847, *mirror*, section 10.4) | answered on the schematic |
| L5 | trim rows cost an hour of CI | The trim bench runs every code as an operating point from the sample's own node sets, and no point falls into gmin stepping: one sweep of 64 codes takes 6.0 s and the search 0.95 s at tt, 27 C, 8.9 s and 1.3 s at ss, -40 C (*mirror*, section 10.2). The 129 trim runs of a sign-off (9 nominal points, 40 samples at each temperature, one run feeding trim_mismatch and trim_search_exact) are in *CI budget* | in part: one trim run timed on the extracted mirror (R2b) |
| O1 | no break point for the loop probe | `mirror_core` brings S out as its own port, and the mirror brings out SO (Mo's drain) and S as separate ports, which every bench joins; the `loop` bench breaks the loop there with the Tian probe on the schematic (`signoff run signoff/mirror.toml` on the content of ee6a8d6, *mirror*, section 6) | in part: `loop` on the extracted mirror (R2a) |
| O2 | dummies beside a drain leak at 85 C | the pattern refuses a drain beside a dummy (`lib/pattern.tcl`; tests `lib.test`, the walk over every slot of `mirror_core` and the primitive instances (`dummy-drain-1` to `-3`), and the extraction test in `layout.test` that every dummy has both diffusions on S); `core_lin` at ff/85 C, gains 0.1 and 1 (0.348 % and 0.0019 %, against the review's 0.5 %; clean-clone `.ci/run` at 74a402d, *mirror_core*); `lin` on the whole mirror's schematic at ff, 85 C: 0.364 % at gain 0.1 and 0.0329 % at gain 1 (`signoff run signoff/mirror.toml` on the content of ee6a8d6, *mirror*, section 6) | answered for the core and the mirror's schematic; the extracted mirror not yet (R2a) |
| O3 | the paper's delay expression does not fit | `sizing/delay.tcl` computes tau = UT (Cp + (Av + 1) c12)/((Av + kappa) Ic) with M1's c12 and c11 from the characterisation. The `.tran` bench `delay_ideal` on the mirror_core schematic (amplifier of gain Av, no pole, Cp = 1 pF, Iin 0.1 Ic to Ic) gives td within 0.6 % of it at Av 30 and 300 and Ic 10 nA and 100 nA (1.828 us against 1.839 us at Av 30, 10 nA); the paper's form is 4.0 times short at Av 30 and 29 times at Av 300, a listed miss (`tclsh tests/delay_hand.tcl` and `tests/delay_paper_hand.tcl` at e860851). The review's 185 to 190 ns was not reproduced: this bench gives 1.83 us at 10 nA and 184 ns at 100 nA (Av 30). On the whole mirror's schematic the step is slew-limited, not delay-limited: the `settle` stretch row reads 1773 to 2762 us against 10 us (`signoff run signoff/mirror.toml` on the content of ee6a8d6, *mirror*, section 6), because the first stage's tail of a few nA slews C_G at about 0.2 V/ms | answered: the real mirror's settling is set by the first stage's slew, not by td |
| B1 | trim budget left out the OTA's offset | the OTA's input pair is drawn as `common_centroid_pair` at 100 um2 a device (`ccp_n100_ring`, `ccp_p100_nring`); hand sigma(Vos) 0.990 mV (nmos) and 0.637 mV (pmos) from the kit's delvto; 40 extracted samples give 0.973 mV and 0.550 mV, and the rows `pair_offset_mismatch_n` and `_p` hold mean -/+ 3 sigma within +-4.08 mV and +-2.63 mV (clean-clone `.ci/run` at e3d7d8d; datasheet *Common-centroid pair and NWell guard ring*, sections 6 and 7). The budget is product code (`sizing::trim::budget`; *Sizing of the trimmable mirror*, section 7): M1/M2 at 400 um2, input pair and load at 100 um2, AVT 9.9 mV um, sigma_tot 1.485 mV; the expected worst of 40 samples (2.43 sigma) plus half a step stays 6.47 mV inside the upward range less 3 steps at the tightest point (ff, 85 C). The whole OTA's offset is a row of its own (`ota_offset`, 40 samples at tt, mean +/- 3 sigma within +/-8.5 mV, the limit worked out from the trim range less 3 steps, half a step and 3 sigma of M1/M2): -3.31 to 3.56 mV at -40, 27 and 85 C (`signoff run signoff/mirror.toml` on the content of ee6a8d6, *mirror*, section 6); sigma 1.02 to 1.05 mV on the schematic (`signoff sim signoff/mirror.toml ota_ol --schematic` at 343eb15) The trim bench over the 40 samples at tt: every sample trims to within 0.795 % (worst at -40 C), on codes 26 to 40, at least 6 codes inside either end of the range (`signoff run signoff/mirror.toml` on the content of 28ed847, *mirror*, section 10.3) | answered on the schematic; the extracted mirror in R2b |
| B2 | fault "M2 W halved" still trimmable at -40 C | the trim ladder `rpl_64_1x1285` (64 rppd units of 400 Ohm, I_L = 1 uA) is signed off; its step is 0.3666 to 0.4341 mV (row `ladder_step`, clean-clone `.ci/run` at e3d7d8d). `sizing::trim` models the unit from the kit's rppd card (sheet resistance by corner, tc1, tc2, end resistance and its own tc) within 3.3e-6 of the ladder bench at all nine points (`tests/trim_hand.tcl`). With n characterised at the source's working height, the fault needs n UT ln 2 = 17.05 to 27.16 mV against an upward range of 11.36 to 13.46 mV: it lies past the range at all nine points, least by 3.78 mV at ss, -40 C (*Sizing of the trimmable mirror*, section 7). This assumes that halving W halves the specific current exactly. The fault is a `[[fault]]` entry: with 10 of M2's 20 two-finger units turned into in-pattern dummies, the search saturates at code 63 at all 9 points and trim_corners fails with 15.4 % (ss, -40 C) to 32.7 % (ff, 85 C) (`signoff run signoff/mirror.toml` on the content of 28ed847, *mirror*, section 10.4) The second way, every finger at half width, run once on a scratch schematic: saturated at code 63 at all 9 points, 11.98 % (ss, -40 C) to 30.41 % (*mirror*, section 10.4) | answered on the schematic |
| B3 | CI estimate left out stretch rows, faults, a second sign-off | *CI budget*: measured seconds of each check and each bench of this release's `signoff run`s and the wall time of `.ci/run`, with the whole mirror's schematic rows, stretch rows, own rows, the 129 trim runs and the three fault entries: 3324 s on 2 cores against the 3600 s limit (clean-clone `taskset -c 0,1 .ci/run` at 60c5f50; 1410 s at fc154c1 before the trim rows and faults); `make test` runs each configuration once | in part: the extracted mirror is not in it yet (R2a, R2b), and the margin left is 276 s |
