# Trim DAC `trim_dac`

## 1. Design

`trim_dac` is the mirror's trim DAC: the 64-unit rppd ladder `trim_ladder`
and the 6-bit tap selector `tap_selector`, joined tap for tap (*Trim
ladder and tap selector schematics*, sections 1 and 2). The ladder's units
are 1.0/1.285 um. Tap Lk joins units k-1 and k, and tap 32 is VG2C. The
selector is a binary tree of sg13_hv_nmos switches of 1.0/0.45 um that
passes tap Lk to VG2 for code k. In the mirror, the ladder current
I_L = 1 uA enters at L64 and leaves at L0, and VG2C is held by the coarse
gate voltage, so the ladder floats on VG2C and VG2 drives M2's gate.

The schematic is written by `xschem/gen_trim.tcl` together with the
ladder and the selector, and `make netlist` writes
`build/netlist/trim_dac.spice`. Besides the ends of the ladder, the taps
L31, L33 and L63 are ports, so that a testbench can read the taps next to
VG2C and the top code's tap.

The ports are listed in the order of the subcircuit in the following
table.

| port | direction | function |
|---|---|---|
| VDD | supply | 3.3 V, the selector's inverters |
| VSS | supply | ground, switch bulks and rppd bodies |
| VG2 | output | the selected tap, to M2's gate |
| VG2C | inout | tap 32, held by the coarse gate voltage |
| L0 | inout | bottom end of the ladder, I_L leaves here |
| L31, L33 | inout | the taps next to VG2C |
| L63 | inout | tap of code 63 |
| L64 | inout | top end of the ladder, I_L enters here |
| T0 to T5 | input | trim code k, 3.3 V logic, T0 least significant |

With the code k = T0 + 2 T1 + 4 T2 + ... + 32 T5 and the unit resistance
R_unit, the selected tap stands at

    V(VG2) = V(VG2C) + (k - 32) I_L R_unit

so that the 64 codes span -32 to +31 steps about VG2C. The kit's model of
a unit is R_unit = rsh L/(W + 0.012 um) + 2 rzspec/W with rzspec = 35 Ohm um
(*rppd ladder rppd_ladder*, section 2). At tt, 27 C (rsh = 260 Ohm/sq)
this is 400.14 Ohm, and one step (LSB) is 0.40014 mV.

## 2. Testbench

`benches/dac.sp` is run by signoff as the bench `dac` of
`signoff/mirror.toml` and holds trim_dac as Xdut. VDD is the corner's
3.3 V, VG2C is held at 1.2 V by a voltage source, an ideal 1 uA is driven
from VDD into L64 and the same current is sunk from L0 to VSS. The held
source then carries only the leakage, and the ladder floats on VG2C as
in the mirror. The bits come from ideal voltage sources at 0 V or VDD.
VG2 is loaded only by a current source that is 0 A except at one
operating point.

For each of the codes 0, 31, 32, 33 and 63, the bit sources are set with
`alter` and a fresh operating point is computed. At code 32 a second
operating point pulls 1 nA from VG2. VG2C is held there, so the change of
V(VG2) gives the resistance of the on path. The deck runs at
reltol = 1e-7, because the default reltol lets Newton stop with a third of
the selector's error at code 0. Results at reltol 1e-6 and 1e-9 agree in
every printed digit.

Every operating point is checked before its values are kept. A code is
dropped, with a line `dac: ...` in the log, when no new plot is made, a
node cannot be read or stands at 0 V or below, the bits or VG2C read back
differ from what was set, or I_L does not flow through the ladder around
VG2C (more than 1 nA in the VG2C source, L0 not below VG2C, L64 not
between VG2C and VDD). A figure that needs a dropped code is not printed,
so the row that reads it fails.

The printed figures are listed in the following table. LSB is the mean
step (V(code 63) - V(code 0))/63 of the same run.

| figure | unit | meaning |
|---|---|---|
| v_code0, v_code31, v_code32, v_code33, v_code63 | V | V(VG2) at the code |
| v_tap0, v_tap31, v_tap32, v_tap33, v_tap63 | V | the code's tap: L0, L31, VG2C, L33, L63 |
| step_mv | mV | mean step, (V(code 63) - V(code 0))/63 |
| inl31_lsb, inl32_lsb, inl33_lsb | LSB | signed INL of V(VG2) against the end-point line through codes 0 and 63 |
| inl_lsb | LSB | largest of the three \|INL\| (row dac_inl) |
| step_mid_mv | mV | V(code 33) - V(code 32) |
| err0_uv, err32_uv, err63_uv | uV | V(VG2) - V(tap) at the code |
| vg2_err_uv | uV | largest of the three \|V(VG2) - V(tap)\| (row dac_leak) |
| r_path_ohm | Ohm | on path from VG2C to VG2 at code 32 |
| i_vg2_pa | pA | err32 over r_path, the current at VG2 that would give the same error |
| ladder_leak_pa | pA | current of the VG2C source at code 32, the leakage that the ladder and selector draw |

The row dac_leak reads vg2_err_uv and not i_vg2_pa. The tree's leakage
enters at every node of the path, where it sees only part of r_path, so
i_vg2_pa is a lower bound of the current that the tree collects, while
the error itself is what M2's gate sees. The error is far below 1 nV, so
the bench's entry lists vg2_err_uv in `as_printed`.

`tests/lib_dac_bench.test` (13 tests, under 1 s) runs the deck on ideal
stand-ins of trim_dac: a ladder of resistors and a behavioural selector
with a resistance of 10 kOhm to VG2. It checks that the ports of the
netlist, the stand-in and the bench's instance agree, the figures against
hand values for equal units, the INL with its worst at code 31 (+0.25 LSB)
and at code 33 (-0.2 LSB), the selector error with its worst at code 0 and
at code 63, and that an offset at code 33 counts as INL only. It checks
that no figure is printed with VG2 open, with a tap shorted to VSS through
1 kOhm, and that only the figures of code 63 are left out when its
operating point fails or when L63 is read under a wrong name.

## 3. Rows and figures on the schematic

The rows of trim_dac in `signoff/mirror.toml` are listed in the following
table. They are binding and run on the extracted netlist (section 5).
This section gives the figures of the schematic, run before the layout
existed.

| row | figure | limit | points |
|---|---|---|---|
| dac_step | step_mv | 0.359 to 0.443 mV | tt, ss, ff at -40, 27, 85 C |
| dac_inl | inl_lsb | 0.25 LSB | tt, ss, ff at -40, 27, 85 C |
| dac_leak | vg2_err_uv | 10 uV | ff at 85 C |

The step's limits are the corner range of the ladder primitive's row
ladder_step, 0.3666 mV (ff, 85 C) to 0.4341 mV (ss, -40 C), with 2 % room
on each side.

Run D1 was `signoff sim signoff/mirror.toml dac --schematic --corner C
-j 2` for C = tt, ss and ff, on commit 28d8761, on 2026-12-25 with
ngspice-45 and xschem 3.4.7. It gave the figures in the following table.
Every point gave every figure, and every check of section 2 passed.

| corner | temp (C) | step (mV) | INL (LSB) | V(VG2) - V(tap), worst (nV) | path (kOhm) | drawn from VG2C (pA) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.40143 | 4.3e-7 | 0.0043 | 10.53 | 0.010 |
| tt | 27 | 0.40014 | 6.2e-7 | 0.070 | 14.32 | 0.127 |
| tt | 85 | 0.39998 | 1.03e-5 | 0.84 | 18.03 | 1.21 |
| ss | -40 | 0.43412 | 4.8e-7 | 0.0045 | 11.44 | 0.0097 |
| ss | 27 | 0.43315 | 6.0e-7 | 0.080 | 15.66 | 0.131 |
| ss | 85 | 0.43337 | 1.08e-5 | 0.97 | 19.77 | 1.28 |
| ff | -40 | 0.36873 | 3.7e-7 | 0.0041 | 9.68 | 0.011 |
| ff | 27 | 0.36713 | 6.6e-7 | 0.064 | 13.08 | 0.126 |
| ff | 85 | 0.36660 | 1.00e-5 | 0.74 | 16.40 | 1.17 |

All three rows are met at every point that they name. The step runs from
0.36660 mV at ff, 85 C to 0.43412 mV at ss, -40 C, which is the ladder
primitive's range, so the selector adds nothing to the step. The worst
INL is 1.08e-5 LSB (ss, 85 C). The selector error at ff, 85 C, the row's
one point, is 0.74 nV against 10 uV.

V(VG2) stands below its tap at every code, because the n+ diffusions of
the tree leak to the substrate and draw their current from the tap
through the on path. The error grows about tenfold from 27 to 85 C at
every corner. At 85 C it is largest at ss (0.97 nV), whose switches have
the highest on-resistance, and not at ff, where the row is held. All
points lie more than four decades under the limit. The path resistance
equals the figure of *Trim ladder and tap selector schematics*, section 5
(14324 Ohm at tt, 27 C and 16400 Ohm at ff, 85 C).

Run D3 was `signoff run signoff/mirror.toml -j 2` on commit c126b86 after
`make layout netlist`, on 2026-12-25, with the rows on the pending list.
Each item ROW/schematic of trim_dac passed with the figures of run D1.
Its lock check failed, because the locked pending list takes no new rows,
so the rows never stood on the pending list on main. They became binding
once the layout landed.

One ngspice run (six operating points) takes 0.8 to 1.0 s, and each
corner's three points took 1.8 to 2.0 s of wall time on 2 cores in run
D1.

## 4. Hand check

`tests/dac_step_hand.tcl`, part of `make test`, runs the bench at tt,
27 C (`signoff sim signoff/mirror.toml dac --schematic --corner tt --at
temp=27`) and compares the step with I_L R_unit. It reads rsh_rppd from
section res_typ of the kit's resistor corner library and computes R_unit
by the formula of section 1. The mean step and the step from code 32 to
33 (from v_code32 and v_code33) must each lie within 2 % of the hand
value, and V(code 32) within 1 % of a step of VG2C. A step of twice the
size, or a pair of codes in the wrong order, therefore fails.

Its run on commit 28d8761 gave the figures in the following table.

| figure | bench | hand | miss |
|---|---|---|---|
| mean step, codes 0 to 63 | 0.400140 mV | 0.400138 mV | +0.000 % |
| step, code 32 to 33 | 0.400140 mV | 0.400138 mV | +0.000 % |
| V(code 32) - VG2C | -6.9e-5 uV | 0 | |

`tests/lib_dac_hand.test` (19 tests) runs the script on given run logs.
The mean step and the middle step each pass at 1.95 % and fail at 2.05 %
above and below the hand value. A doubled step, codes 32 and 33 in the
wrong order, and code 32 at 2 % of a step off VG2C fail. A missing log, a
missing figure, a figure printed twice, a garbled number, nan, a kit
without the corner library and a library without rsh_rppd in res_typ
fail as well.

`taskset -c 0,1 bash tests/run.sh` on commit 54c434b, after `make layout
netlist`, ended with 997 passed, 0 failed and the 3 listed misses in
300 s, the three files above among the passed.

## 5. Layout and figures after extraction

The layout is described in *Trim DAC layout*: the ladder primitive on
top and one row of switch units for each level of the tree below it,
100.07 x 29.495 um (trim_dac.area_um2 = 2951.6 um2), with 323.9 fF of
extracted wiring capacitance. Run E1 was `taskset -c 6,7 signoff sim
signoff/mirror.toml dac` on the extracted netlist at 6ee4f4e, on
2026-12-25. It gave the figures in the following table, against the
schematic's of run D1.

| corner | temp (C) | step (mV) | INL (LSB) | V(VG2) - V(tap), worst (nV) | step, schematic (mV) |
|---|---|---|---|---|---|
| tt | -40 | 0.40143 | 4.3e-7 | 0.0042 | 0.40143 |
| tt | 27 | 0.40014 | 4.8e-7 | 0.058 | 0.40014 |
| tt | 85 | 0.39998 | 7.9e-6 | 0.55 | 0.39998 |
| ss | -40 | 0.43412 | 4.9e-7 | 0.0044 | 0.43412 |
| ss | 27 | 0.43315 | 4.4e-7 | 0.063 | 0.43315 |
| ss | 85 | 0.43337 | 8.2e-6 | 0.62 | 0.43337 |
| ff | -40 | 0.36873 | 3.7e-7 | 0.0040 | 0.36873 |
| ff | 27 | 0.36713 | 5.6e-7 | 0.054 | 0.36713 |
| ff | 85 | 0.36660 | 7.8e-6 | 0.50 | 0.36660 |

The step equals the schematic's to five digits at every point, because
the extraction adds capacitance only and the rppd bodies are those of
the schematic. The selector's error is about a third lower than on the
schematic (0.50 against 0.74 nV at ff, 85 C), because a node's two
switches share one drain diffusion in the layout, which leaks less than
the two drains of the schematic's separate devices. All three rows are
met, dac_leak by more than four decades.

## 6. Not checked here

- Only the five codes 0, 31, 32, 33 and 63 are run. Every code is covered
  on the two subcircuits by *Trim ladder and tap selector schematics*,
  section 5, at tt, 27 C and ff, 85 C only.
- VG2C was held at 1.2 V alone. The mirror's tuning moves it by about
  0.25 V either way.
- Mismatch was not run. The ladder's INL under mismatch is held by the
  ladder primitive's row ladder_inl_mismatch.
- The whole run `signoff run signoff/mirror.toml` at 41713c9 on
  2026-12-25 met the three rows on the extracted netlist with the figures
  of run E1 to the printed digits (step 0.3666 to 0.43412 mV, INL at most
  8.15e-6 LSB, selector error 0.498 nV at ff, 85 C).
