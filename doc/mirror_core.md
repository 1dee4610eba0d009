# mirror_core

## 1. The cell

mirror_core holds the three matched devices of the mirror. M1 is the diode
at IN, M2 has its gate on VG2 and its drain on OUT, and the keeper MK has
its gate on VC and its drain on VDD. Each is an sg13_hv_nmos of 400/1 um in
40 fingers of 10/1 um, with its source on S. Sixteen dummy fingers (gate
VSS, both diffusions on S) close four rows of 15 units; rows 2 and 4 are
mirrored so that the three centroids coincide. A 0.5 um p+ guard ring tied
to VSS surrounds the devices. `blocks/mirror_core.tcl` draws the cell with
`interdigitated_mirror`, and LVS matches it against the xschem netlist of
`xschem/mirror_core.sch`.

The figures of this section and the next come from one run: `bash .ci/run`
on a clean clone of main at 74a402d with an empty HOME, under `taskset -c
0,1`. Its `signoff run signoff/mirror.toml` ended `SIGNOFF OPEN`, with drc,
lvs and pex passed on mirror_core, the `core_lin` row met, and every other
failing item a locked pending row. The cell's size is given in the
following table.

| figure | value | source |
|---|---|---|
| area | 4223.2 um2 | signoff's `mirror_core.area_um2` |
| bounding box | 57.9 x 72.9 um | the GDS of the same build, read with klayout.db |
| extracted wiring capacitance | 605.1 fF | signoff's `mirror_core.wiring_fF` |

## 2. core_lin: linearity with an ideal amplifier

The bench `benches/core_lin.sp` holds IN at 1.2 V with a VCVS of gain 1e5
from IN to S, with OUT at 1.2 V and 1 pF on IN. It sets VG2 so that
A(10 nA) is the row's gain within 0.5 % (the search aims at 0.01 %), then
steps Iin over 13 log-spaced points from 1 nA to 100 nA and prints
err_pct = 100 (Amax - Amin)/(Amax + Amin). The limit, 0.8 %, is the
devices' share of the specification's 1 %: 0.6 % for the devices, 0.07 %
for the OTA and the rest for extraction. The following table gives err_pct
in % on the extracted netlist, each corner's process at each temperature.

| corner | temp (C) | gain 0.1 | gain 1 | gain 10 |
|---|---|---|---|---|
| tt | -40 | 0.0500 | 0.0019 | 0.5849 |
| tt | 27 | 0.0656 | 0.0018 | 0.4334 |
| tt | 85 | 0.3288 | 0.0018 | 0.3560 |
| ss | -40 | 0.0512 | 0.0019 | 0.5985 |
| ss | 27 | 0.0622 | 0.0018 | 0.4450 |
| ss | 85 | 0.3136 | 0.0018 | 0.3664 |
| ff | -40 | 0.0488 | 0.0019 | 0.5715 |
| ff | 27 | 0.0698 | 0.0019 | 0.4218 |
| ff | 85 | 0.3476 | 0.0019 | 0.3455 |

- Worst: **0.5985 % at ss, gain 10, -40 C** (M2 at 1 uA, the onset of
  moderate inversion at the coldest point), against 0.8 %.
- Design review O2's leakage case, gain 0.1 at ff/85 C: **0.348 %**, below
  the 0.5 % that the review asked for; on the schematic the same point gave
  0.337 % (helper run `signoff sim signoff/mirror.toml core_lin --schematic`
  on 2026-12-25), so the layout's drain junctions add about 0.01 %.
  Gain 1 at ff/85 C: 0.0019 %.
- Gain 1 reads about 0.002 % everywhere: M1 and M2 then carry equal
  currents, and what is left is the ideal amplifier's 1 uV of travel of
  V(IN) over the sweep.
- Hand check (`tests/core_lin_hand.tcl`, in `make test`, tt 27 C gain 10):
  from the printed A at 1 nA (10.007) and at 100 nA (9.9204) the error is
  100 (10.007 - 9.9204)/(10.007 + 9.9204) = 0.433 %, against the bench's
  0.4334 %; the test compares the unrounded values within 1e-3 relative.

## 3. Cross-checks of the sizing package

Three benches close mirror_core with ideal amplifiers and compare the
simulation with the arithmetic of *Sizing of the trimmable mirror*. Each
runs in `make test` as a hand check that fails past its tolerance. The
delay and loop benches run on the schematic, which holds the devices alone,
so that the capacitance at IN is the bench's 1 pF plus M1's own, which the
characterisation gives; the extracted IN net adds wiring that the package
does not hold (extracted, td is about 13 % longer).

The gain law is checked on `core_lin` (extracted, tt, 27 C, gain 10). The
following table gives the result.

| figure | simulated | predicted | limit |
|---|---|---|---|
| VG2 - V(IN) for A(10 nA) = 10 | 74.113 mV | | |
| gain at that VG2 - V(IN) | 10.000 | 9.993 (n 1.2444 at V(S) = 0.692 V) | 5 % |

The bench `delay_ideal` drives S from IN through an amplifier of gain Av
with no pole, steps Iin from 0.1 Ic to Ic with 1 pF on IN, and reads td
where M1's current reaches 0.9 Ic (where V(S) crosses its operating-point
value at 0.9 Ic). The next table compares it with the recomputed tau and
with the paper's form at tt, 27 C.

| Av | Ic | td simulated | recomputed | miss | paper's form | miss |
|---|---|---|---|---|---|---|
| 30 | 10 nA | 1.8284 us | 1.8385 us | -0.55 % | 0.4572 us | +300 % |
| 30 | 100 nA | 183.97 ns | 184.00 ns | -0.02 % | 45.81 ns | +302 % |
| 300 | 10 nA | 1.3641 us | 1.3720 us | -0.58 % | 47.09 ns | +2797 % |
| 300 | 100 nA | 137.47 ns | 137.13 ns | +0.25 % | 4.718 ns | +2814 % |

The limit is 10 % on the recomputed form. The paper's form is the listed
miss `delay_paper_hand`: it leaves out M1's gate-source capacitance, which
S multiplies by Av + 1.

The bench `loop_ideal` closes the loop with an ideal first stage (gm_a/C_G
= 8000 rad/s, DC gain 3162, C_G 10 pF) into an ideal transconductor that
sinks from S, breaks it at the transconductor's control input and reads the
loop gain by AC at Iin = 1 nA, gain 0.1, tt, 27 C. The next table compares
it with `sizing::loop::figures` (C_IN 1.496 pF, C_S 0.232 pF, n 1.2468).

| figure | simulated | predicted | predicted with K = 1 | limit |
|---|---|---|---|---|
| keeper ratio K | 1.5591 | 1.5376 (kdd) | | 3 % |
| DC loop gain | 3976.5 | 3988.5 | 6015.7 | 5 % |
| unity crossing | 1341.2 Hz | 1338.6 Hz | 1700.7 Hz | 20 % |
| phase margin | 55.39 deg | 55.43 deg | 42.94 deg | 10 deg |

Figures from `tclsh tests/gain_hand.tcl`, `tclsh tests/delay_hand.tcl` and
`tclsh tests/loop_hand.tcl` at e860851.
