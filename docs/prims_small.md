# Rows of the second instances

The second instance of each new primitive is now measured by the bench of
its first instance: ccp_n4 and ccp_p4 by `benches/pair_offset.sp`,
cmim_1to3 by `benches/cmim_ratio.sp`, and rpl_8_05x1 by `benches/ladder.sp`
with `units = 8`. The derivations of the limits are given in the datasheets
of the primitives (Common-centroid pair and NWell guard ring, section 10;
MIM capacitor array, section 9; rppd ladder, section 11).

## 1. Rows

The new rows of `signoff/prims.toml` and their results in run R4 are
listed in the following table.

| row | cell | limit | worst in R4 | where |
|---|---|---|---|---|
| pair_offset_nominal_n4 | ccp_n4 | at most 0.002 mV | 4.53e-11 mV | tt, ss, ff |
| pair_offset_nominal_p4 | ccp_p4 | at most 0.002 mV | 2.05e-10 mV | ff |
| pair_offset_mismatch_n4 | ccp_n4 | mean -/+ 3 sigma within +-20.42 mV | -16.454 to +14.492 mV | tt, 40 samples |
| pair_offset_mismatch_p4 | ccp_p4 | mean -/+ 3 sigma within +-13.13 mV | -9.345 to +10.395 mV | tt, 40 samples |
| cmim_1to3_ratio_nominal | cmim_1to3 | at most 1 % | 0.402 % | ff |
| cmim_1to3_total_tt | cmim_1to3 | -5 to +5 % | +4.412 % | tt only |
| ladder_r_tt_8 | rpl_8_05x1 | at most 5 % | 0.00030 % | tt only |
| ladder_step_8 (stretch) | rpl_8_05x1 | 0.56 to 0.74 mV | 0.5944 to 0.7021 mV | every corner at -40, 27, 85 C |

With these rows every listed cell except idm_2x045 and idm_3x2_ring is
measured by a bench.

## 2. Runs

The runs named above are listed in the following table.

| run | command | commit | result |
|---|---|---|---|
| R4 | `make clean`, `taskset -c 4-7 make layout netlist`, then `taskset -c 4-7 signoff run signoff/prims.toml -v` (signoff 1.6c) | 4a9fb2f | `SIGNOFF PASS prims: 5 passed; not applicable: lef, rebuilt, goals, faults`, 18 of 18 spec items, spec check 50.8 s on 4 cores |
| R5 | `taskset -c 4-7 signoff sim signoff/prims.toml pair_offset --corner tt --samples 200` | 4a9fb2f | design time, not a sign-off |
| T1 | `taskset -c 4-7 bash tests/run.sh`, after R4 | 4a9fb2f | `tests: 302 passed, 0 failed` |
| R6 | `taskset -c 4-7 make layout netlist`, then `taskset -c 4-7 signoff run signoff/prims.toml -v` | 9428690 | `SIGNOFF PASS prims: 5 passed`, spec figures equal to R4's |
| T2 | `taskset -c 4-7 bash tests/run.sh`, after R6 | 9428690 | `tests: 302 passed, 0 failed` |

Commit 9428690 adds the datasheets and changes one comment of the bench
against 4a9fb2f.

In R4 the figures of the large instances equal those of run CI1, except
two changes of the bench. The nominal offset of ccp_p100_nring at ff is
1.36e-10 mV instead of 6.91e-07 mV, because the operating point is now
solved with the small pairs in the same circuit. C_A and C_B of cmim_10p
are 7.5e-7 larger, because 2 pi f no longer passes through a six-digit
shell variable (cmim_total_tt +1.0306 %).
