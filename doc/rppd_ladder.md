# rppd ladder `rppd_ladder`

## 1. Design

`rppd_ladder` draws N equal rppd units in series between two dummy units,
inside a closed p+ ring. The units stand side by side with straight,
vertical bodies of W x L, at a pitch of W + 0.40 um (Sal.c + Sal.d, the
least space from an rppd body to the next unit's head). Each unit has a
poly head at both ends, 0.43 um long, holding one row of contacts placed
exactly Rppd.c = 0.20 um from the body (the KLayout deck requires exactly
that distance, min and max).

Tap Tk joins unit k-1 to unit k. Even taps join the bottom heads and odd
taps the top heads, so T0 and TN are the two ends of the ladder. Every tap
is a Metal1 strap over its two heads with a via to a Metal2 stub that
crosses the ring, and is labelled on Metal2 outside the ring.

The dummies are tied to the end taps: the left dummy has both heads on T0
and the right dummy both heads on TN. A dummy therefore carries no current
and stands at the potential of the unit beside it, as every inner unit's
neighbour does (within one step), so the end units see the same
surroundings as the inner ones. Tied to VSS instead, the dummies would
stand 1.2 V below their neighbours and add their coupling capacitance
between the end taps and VSS. The strap from a dummy's far head to its end
tap runs in Metal1 outside the dummy body, so no metal crosses a body.

The p+ ring (`draw_ring`, 0.5 um wide) ties the substrate, the rppd's third
terminal, to VSS. It lies at least 1.0 um outside every poly and Metal1
shape, so
the EXTBlock added by the build (section 3) keeps EXTB.c = 0.31 um from the
ring's pSD.

The cell's ports are listed in the following table.

| port | layer | function |
|---|---|---|
| VSS | Metal1 (ring, left side) | substrate, ring, body terminal of every rppd |
| T0 | Metal2, below the ring | ladder end, left dummy |
| Tk, k even | Metal2, below the ring | junction of units k-1 and k (bottom heads) |
| Tk, k odd | Metal2, above the ring | junction of units k-1 and k (top heads) |
| TN | Metal2, below the ring (N even) or above it (N odd) | ladder end, right dummy |

The port order of the cell and of its netlist is VSS, T0, ..., TN.

`rppd_ladder_spice` writes the LVS subcircuit from the same plan: one
`rppd` a unit (`w`, `l`, `b=0`, `m=1`, body on VSS), in series from T0 to
TN, and the two dummies with both ends on T0 and on TN. signoff's lvs
drops the shorted dummies on both sides and does not compare resistor
bodies. Because every tap is a port, no series units are merged, so each
unit is matched on its own w and l. Magic reports "device missing 1
terminal" once for each dummy, since both heads of a dummy lie on one net.

The plan refuses a unit count that is not a whole number of 1 or more, W
below Rppd.a (0.50 um), L below Rppd.e (0.50 um, the SalBlock length), W or
L off the 5 nm grid, an unknown option, and a `-vss` net that is not a net
name or equals a tap name.

## 2. Unit and ladder current

The ladder current is I_L = 1 uA, a unity copy of IBIAS. IBIAS is 1 uA or
less and the quiescent budget allows the ladder 1 uA, so a 1:1 copy is the
largest current the budget takes, and a unity mirror is the best-matched
copy. The largest current keeps the ladder's resistance, and with it the
error of any leakage into a tap and the taps' settling time, at its least.
A constant current (not PTAT) keeps the range at -40 C, where the offsets
that the trim must cover do not shrink. The step (LSB) of about 0.4 mV
then asks for a unit of about 400 Ohm at tt, 27 C, with its heads. The kit's model of a unit is

    R = rsh L/(W + 0.012 um) + 2 rzspec/W

with rsh = 260 Ohm/sq (typical), 234 (bcs), 286 (wcs) from the kit's
resistor corner library (sections res_typ, res_bcs, res_wcs), and from its
ngspice resistor library (subcircuit `rppd`, model `res_rppd`): rzspec =
35 Ohm um a head, a width offset of 0.006 um in the subcircuit plus
xw = 0.006 um in the model, tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2 for the
body, tc1rc = -950 ppm/K for the heads, and mismatch smm_rsh = 1.5 % um,
smm_w = smm_l = 0.01 um^1.5.

W = 1.0 um and L = 1.285 um were chosen, giving 330.1 Ohm of body and
70 Ohm of heads, 400.1 Ohm in all. The reasons follow.

- Matching. The unit sigma is 1.45 % (section 6.3). The worst INL of a
  64-unit ladder is about 8 sigma_unit times the Kolmogorov variable, so
  its mean is 0.10 LSB and it passes the 0.5 LSB limit with a probability
  of 1 - 2e-16 a sample. A wider unit matches better but adds area
  (W = 2 um: 0.67 %, 160 um of ladder instead of 96 um) that the limit
  does not need.
- Temperature. The heads' negative tc1rc cancels most of the body's tc1
  at W = 1 um (17.5 % of the unit is heads), so the step moves by only
  +0.32 % at -40 C and -0.04 % at 85 C (section 6.2). At W = 2 um the
  step would move by about 72 ppm/K.
- Corners. rsh moves the body by +/-10 % at wcs and bcs, while the heads
  stay, so the step moves by +8.3 % and -8.2 % (section 6.2).
- Contacts. Each head of a 1 um unit holds three contacts.

The second instance, `rpl_8_05x1`, is 8 units at the least W and L that
the rules allow (0.5/1.0 um, 647.8 Ohm a unit), so the rule limits stay
covered by the sign-off.

## 3. EXTBlock in the build

Magic writes rppd bodies without EXTBlock (111/0). Without it the kit's
KLayout decks and Magic's own GDS reader see no resistor there.
`blocks/extblock.py` adds EXTBlock to every GDS that a cell list builds,
right after Magic writes it (`make layout`, both the primitive list and
the mirror list). It draws EXTBlock as the kit's rppd PCell does (a
scratch instance of the PCell, 1/1.3 um, was read layer by layer), which
is the poly grown by 0.18 um together with the SalBlock.

A body is a PolyRes (128/0) shape that lies in pSD (14/0) and touches
SalBlock (28/0). For each top cell, over its whole hierarchy:

- the resistor's poly is GatPoly (5/0) and PolyRes merged, each piece
  that touches a body;
- EXTBlock is that poly grown by Rppd.d (0.18 um), plus the SalBlock
  within Sal.c (0.20 um) of a body;
- pieces nearer than EXTB.b (0.31 um), the file's own EXTBlock included,
  are joined, and the part that the file lacks is added to the top cell.

The rule values are read from `lib/rules.tcl`. The script fails (exit 1)
on a missing, empty or unreadable file, on a rule table without those
rules, and where the new EXTBlock would touch Activ (a head that runs on
into a device). A file without a body is left byte for byte unchanged, and
a second run adds nothing. A Magic rhigh (PolyRes, SalBlock and pSD, no
nSD) gets EXTBlock by the same rule, but its missing nSD is not added.
PolyRes without SalBlock (rsil) is left alone.

*(scratch control, not a project run: `rpl_8_05x1.gds` with its EXTBlock
removed, `signoff extract` on commit 3e4da54)*: lvs fails with "the
resistor at (0.25,0.5) has no EXTBlock (111/0), so it is no device" and
finds 0 of the 8 rppd units.

## 4. Instances

The instances in `blocks/prims_list.tcl` are listed in the following
table. Both are in the cells of `signoff/prims.toml`.

| cell | units | W/L (um) | unit (Ohm, tt 27 C) | size (um) | area (um2) |
|---|---|---|---|---|---|
| rpl_64_1x1285 | 64 + 2 dummies | 1.0/1.285 | 400.1 | 96.14 x 7.145 | 686.92 |
| rpl_8_05x1 | 8 + 2 dummies | 0.5/1.0 | 647.8 | 12.74 x 6.86 | 87.40 |

## 5. Testbench

`benches/ladder.sp` holds T0 of `rpl_64_1x1285` at 1.2 V through a 0 V
meter and drives an ideal I_L = 1 uA from {vdd} into T64, with VSS at
ground. One operating point is computed, and the bench prints the
following figures.

| figure | meaning |
|---|---|
| ilad | current through the ladder (A), read at the meter |
| r_end_ohm | (V(T64) - V(T0))/ilad |
| r_unit_ohm | r_end_ohm/64 |
| step_mv | (V(T64) - V(T0))/64, mean step |
| r_kit_ohm | rsh_rppd L/(W + 0.012 um) + 2 rzspec/W, with the corner's rsh_rppd |
| step_kit_mv | r_kit_ohm x I_L |
| r_err_pct | larger of 100 abs(r_unit_ohm/r_kit_ohm - 1) and 100 abs(step_mv/step_kit_mv - 1) |
| vt0 .. vt64 | every tap voltage (V) |
| inl_lsb | worst abs(INL) over all taps against the end-point line, in mean steps |
| inl_tap | the tap where it lies |
| inl_mid_lsb | signed INL of T32 |

When ilad differs from I_L by more than 1 ppm (an open ladder or a tap
shorted to VSS), the bench prints no figure, so the rows fail. The bench
needs the kit's resistor corner library for rsh_rppd, and ngspice stops
without it.

## 6. Rows and figures

### 6.1 Rows

The rows of `signoff/prims.toml` on this bench are listed in the following
table.

| row | figure | limit | where |
|---|---|---|---|
| ladder_r_tt | ladder.r_err_pct | max 5 % | tt 27 C only |
| ladder_inl_mismatch | ladder.inl_lsb, every sample | max 0.5 LSB | tt 27 C, 40 fixed-seed samples |
| ladder_step (stretch) | ladder.step_mv | 0.3 to 0.5 mV | tt, ss, ff, each at -40, 27, 85 C |

ladder_r_tt is held at tt only, because the expected unit is the kit's
value at the model's nominal 27 C, while ss and ff run at 85 C and -40 C.
It compares the extracted ladder with the same formula as the model, so
its small figure says that the extraction holds the right w and l and both
heads. A lost head moves it by 8.7 % and an l wrong by 0.1 um by 6.4 %. A
lost or added unit (1.6 %) is left to lvs.

### 6.2 Figures

Run R1 was `taskset -c 6,7 signoff run signoff/prims.toml -v` (signoff
1.6c) on commit bf6ba05. It ended `SIGNOFF PASS prims: 5 passed; not
applicable: lef, rebuilt, goals, faults`. Run R3 (section 9) on the final
commit gave the same figures. The values are from
`build/signoff/prims/spec/values.csv`.

lvs matched 66 devices and 66 ports for `rpl_64_1x1285` and 10 devices and
10 ports for `rpl_8_05x1`. drc found no violation in either, and pex gave
58.24 fF and 6.53 fF of wiring.

At tt, 27 C, R1 gave r_end_ohm = 25609 Ohm, r_unit_ohm = 400.14 Ohm
against r_kit_ohm = 400.14 Ohm, step_mv = 0.40014 mV, and r_err_pct =
0.00032 % against 5 %.

The mean step over the corners and temperatures (row ladder_step) is
given in the following table.

| corner (rppd) | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt (typ) | 0.40143 mV | 0.40014 mV | 0.39998 mV |
| ss (wcs) | 0.43412 mV | 0.43315 mV | 0.43337 mV |
| ff (bcs) | 0.36873 mV | 0.36713 mV | 0.36660 mV |

The corners of the specification are tt at 27 C, ss at 85 C (0.43337 mV)
and ff at -40 C (0.36873 mV); the other points are stretch points.

ladder_inl_mismatch in R1: 40 samples from 0.0461 to 0.1501 LSB (mean
0.0913 LSB, largest at sample 1, tap 29) against 0.5 LSB.

Run R2 (design time, not a sign-off) was `taskset -c 6,7 signoff sim
signoff/prims.toml ladder --corner tt --samples 300` on commit 9e02f60. It
gave a worst INL from 0.0345 to 0.1900 LSB (mean 0.0924 LSB) over 300
samples, a sigma of INL(T32) of 0.0578 LSB, and r_unit_ohm of 404.33 Ohm
mean with 0.78 Ohm sigma.

The samples' mean unit lies 1.05 % above the nominal one because the kit's
mismatch library draws each factor as gauss(1, 1, 1), which has a mean of
one sigma, not zero. That shift is common to all units and does not touch
the INL.

### 6.3 Hand calculation against the simulation

The unit sigma follows from the model's mismatch terms, with the drawn
width of the subcircuit (1.006 um) and the effective width 1.012 um:

    rsh:  1.5 % / sqrt(1.285 x 1.006)      = 1.319 %
    w:    0.01 / sqrt(1.285) / 1.012       = 0.872 %
    l:    0.01 / sqrt(1.006) / 1.285       = 0.776 %
    body: sqrt(1.319^2 + 0.872^2 + 0.776^2) = 1.761 %
    unit: 1.761 % x 330.1/400.1            = 1.453 %

The heads have no mismatch in the model. A tap's INL against the end-point
line is a sum of unit errors tied down at both ends, so its sigma is
sqrt(k(N - k)/N) sigma_unit, which is 4 x 1.453 % = 0.0581 LSB at T32. The
worst tap of a sample is about sqrt(N) sigma_unit times the Kolmogorov
variable, with a mean of 8 x 1.453 % x 0.869 = 0.101 LSB for a continuous
bridge (slightly less for 64 steps).

The temperature figures follow from the body's tc1 and tc2 and the heads'
tc1rc. At -40 C the body gives 330.14 x (1 - 0.01139 + 0.00180) and the
heads 70 x 1.0637, which is 401.43 Ohm. At 85 C the body gives
330.14 x (1 + 0.00986 + 0.00135) and the heads 70 x 0.9449, which is
399.98 Ohm.

The comparison with the simulation is given in the following table.

| figure | hand | simulation | ratio |
|---|---|---|---|
| unit at tt 27 C | 400.138 Ohm | 400.14 Ohm (R1) | 1.0000 |
| step at tt -40 C | 0.40143 mV | 0.40143 mV (R1) | 1.0000 |
| step at tt 85 C | 0.39998 mV | 0.39998 mV (R1) | 1.0000 |
| sigma of INL(T32) | 0.0581 LSB | 0.0579 LSB (40 samples), 0.0578 LSB (R2, 300) | 0.996, 0.994 |
| mean worst abs(INL) | 0.101 LSB (continuous) | 0.0913 LSB (40), 0.0924 LSB (R2, 300) | 0.90, 0.92 |
| sigma of the mean unit | 1.453 %/8 = 0.182 % | 0.78/404.33 = 0.193 % (R2) | 1.06 |

`tests/ladder_hand.tcl` repeats rows one to four of this table on every
test run, and recomputes each sample's worst INL and its tap from the 65
tap voltages.

## 7. Trim range and fault margin

The trim taps are VG2C + (k - 32) LSB for k = 0 to 63, so the ladder
reaches 31 steps up and 32 steps down from VG2C. The range at each point
of row ladder_step (run R1) is given in the following table.

| corner (rppd) | temp | step (mV) | up, 31 steps (mV) | down, 32 steps (mV) |
|---|---|---|---|---|
| tt (typ) | -40 C | 0.40143 | 12.44 | 12.85 |
| tt (typ) | 27 C | 0.40014 | 12.40 | 12.80 |
| tt (typ) | 85 C | 0.39998 | 12.40 | 12.80 |
| ss (wcs) | -40 C | 0.43412 | 13.46 | 13.89 |
| ss (wcs) | 27 C | 0.43315 | 13.43 | 13.86 |
| ss (wcs) | 85 C | 0.43337 | 13.43 | 13.87 |
| ff (bcs) | -40 C | 0.36873 | 11.43 | 11.80 |
| ff (bcs) | 27 C | 0.36713 | 11.38 | 11.75 |
| ff (bcs) | 85 C | 0.36660 | 11.36 | 11.73 |

The planted fault "M2 W halved" halves the gain at code 32, so the trim
must raise VG2 by n UT ln 2, which takes the upward taps (k above 32). The
plan puts n UT ln 2 at 15.4 to 16.8 mV at -40 C and 21 to 26 mV at 27 and
85 C. The widest upward range is 13.46 mV (ss, -40 C, 31 steps), so the
fault lies at least 1.9 mV past it at -40 C and at least 7 mV past it at
27 and 85 C. Even the widest downward range, 13.89 mV, stays 1.5 mV short
of the fault's smallest figure. In the mismatch samples every step is
about 1 % larger (section 6.2), which takes about 0.14 mV off the margin at
ss/-40 C. These margins use the plan's n. They must be recomputed with the
characterised n of the extracted mirror.

The smallest range is 11.36 mV (ff, 85 C, up). It covers the offset budget
of the plan (worst of 40 samples about 2.4 sigma_tot + LSB/2, about 5 mV
for sigma_tot = 2 mV) with room.

## 8. Tests

The tests of the ladder and of the EXTBlock step are listed in the
following table. All passed with `taskset -c 6,7 bash tests/run.sh` on
commit 434919a (161 passed, 0 failed, the other project tests included).

| file | runs in | what |
|---|---|---|
| tests/lib_rppd.test | tclsh | rule values, plan, 17 refusals, writer (ports, series order, sizes, dummies, -vss), the prims list (28 tests) |
| tests/layout_rppd.test | Magic | DRC control, DRC of 4 units 1/1.285, 3 units 0.5/0.5 and 1 unit 2.5/6; extraction: the series units, the dummies on T0 and TN for even and odd N, the port order (10 tests) |
| tests/lib_extblock.test | tclsh, python | one body, idempotence, EXTBlock gaps of 0.30 (joined) and 0.32 um (kept), no body, rsil, a subcell placed twice, a head into Activ, missing, garbled and empty files, bad arguments, the rule table (17 tests) |
| tests/lib_rppd_bench.test | tclsh, ngspice | the bench on ideal stand-in ladders: resistance, 5 % just past and just inside in both directions, worst INL in both orders and signs, 0.51 and 0.49 LSB, T32, taps, an open unit, a missing cell, a missing rsh_rppd (18 tests at first; see section 10.4) |
| tests/ladder_hand.tcl | tclsh, signoff | the hand calculation of section 6.3 on the extracted ladder |

The EXTBlock cases are made at test time by `tests/cases/extblock_cases.py`,
so no GDS file is committed.

## 9. Sign-off run

Run R3 was `taskset -c 6,7 signoff run signoff/prims.toml -v` (signoff
1.6c) on commit 434919a, after `make clean` and `taskset -c 6,7 make
layout netlist`, with `r1:primitive:rppd_ladder` dropped from
`signoff/pending`. It ended `SIGNOFF PASS prims: 5 passed; not applicable:
lef, rebuilt, goals, faults`, with every ladder figure equal to R1's
(section 6.2). `signoff run signoff/mirror.toml` on the same build ended
`SIGNOFF OPEN` with only its pending spec rows open, as before this part.
The same command on commit 5e390eb, which only drops an unused parameter
from the bench, ended `SIGNOFF PASS` with the same figures.

## 10. The 8-unit ladder `rpl_8_05x1`

### 10.1 Testbench

`benches/ladder.sp` serves both ladders through the parameter `units`
(default 64). With `units = 8` it instantiates `rpl_8_05x1` in place of
`rpl_64_1x1285`, drives I_L into T8, and takes W = 0.5 um and L = 1.0 um
for the expected unit. Both instances stand in one `.if` block of the
netlist. ngspice still needs a subcircuit for the instance of the false
branch, which signoff always supplies, because the testbench holds both
cells. Any other count leaves no ladder, and the run fails on the missing
top tap. The unit count is read back in `.control`, which prints it as
`n_units`, and the figures of section 5 keep their names. For 8 units
they are taken over T0 to T8, and inl_mid_lsb is the signed INL of T4.

A row selects the small ladder with `at = {units = 8}`, so its runs are
named `tt units=8` and so on. A run of 8 units also prints `r_err_u8_pct`
and `step_u8_mv`, equal to `r_err_pct` and `step_mv`, and the rows on
`rpl_8_05x1` read those. A row on the small ladder that left out `units =
8` would run the 64-unit ladder, find no `_u8` figure and fail, rather than
judge the wrong ladder. The rows of section 6 carry no `units` and run the
64-unit ladder exactly as before.

### 10.2 Rows

The rows on `rpl_8_05x1` are listed in the following table.

| row | figure | limit | where |
|---|---|---|---|
| ladder_r_tt_8 | ladder.r_err_u8_pct | max 5 % | tt 27 C only, units = 8 |
| ladder_step_8 (stretch) | ladder.step_u8_mv | 0.56 to 0.74 mV | tt, ss, ff, each at -40, 27, 85 C, units = 8 |

ladder_r_tt_8 is held at tt only, for the reason of ladder_r_tt. A 0.5 um
unit is 507.8 Ohm of body and 140 Ohm of heads (647.8 Ohm), so a lost head
moves the figure by 10.8 % and an l wrong by 0.1 um by 7.8 %.

The band of ladder_step_8 is the hand calculation's range over the nine
points, 0.5944 mV (bcs, 85 C) to 0.7021 mV (wcs, -40 C), widened by the
5 % of ladder_r_tt_8 and rounded outward. The heads are 21.6 % of the unit
here, so the step moves by about +0.6 % at -40 C and -0.3 % at 85 C,
and by +7.8 % and -7.8 % at wcs and bcs.

### 10.3 Figures

Run R4 was `make clean`, `taskset -c 4-7 make layout netlist`, then
`taskset -c 4-7 signoff run signoff/prims.toml -v` (signoff 1.6c) on commit
4a9fb2f. It ended `SIGNOFF PASS prims: 5 passed; not applicable: lef,
rebuilt, goals, faults`, with every figure of the 64-unit ladder equal to
R1's. The values are from `build/signoff/prims/spec/values.csv` and the
runs' logs.

At tt, 27 C, R4 gave r_end_ohm = 5182.5 Ohm, r_unit_ohm = 647.814 Ohm
against r_kit_ohm = 647.813 Ohm, step_mv = 0.64781 mV, and r_err_pct =
0.00030 % against 5 %.

The mean step over the corners and temperatures (row ladder_step_8) is
given in the following table, with the hand value of section 10.4 in
parentheses.

| corner (rppd) | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt (typ) | 0.65185 mV (0.65185) | 0.64781 mV (0.64781) | 0.64579 mV (0.64579) |
| ss (wcs) | 0.70215 mV (0.70214) | 0.69860 mV (0.69859) | 0.69714 mV (0.69714) |
| ff (bcs) | 0.60156 mV (0.60156) | 0.59703 mV (0.59703) | 0.59444 mV (0.59444) |

### 10.4 Hand calculation

The unit follows from the formula of section 2 with W = 0.5 um and
L = 1.0 um: rsh x 1.0/0.512 of body (507.81 Ohm typical, 558.59 Ohm wcs,
457.03 Ohm bcs) and 2 x 35/0.5 = 140 Ohm of heads. At -40 C the body
gives a factor of 0.99041 and the heads 1.06365, at 85 C 1.01121 and
0.94490, as in section 6.3. The typical unit is 647.81 Ohm at 27 C,
651.85 Ohm at -40 C and 645.79 Ohm at 85 C, equal to the simulation to
1e-5.

`tests/ladder_hand.tcl` repeats the unit at 27 C (r_kit_ohm, r_unit_ohm,
step_mv and the span vt8 - vt0 within 1e-4) and the step at -40, 27 and
85 C (within 1e-3) on the runs with `units = 8`, and checks that each run
printed the unit count it was meant to run. It failed, as it must, on a
scratch copy of the testbench that kept W = 1.0 um for the small ladder,
and on one that did not print n_units.

`tests/lib_rppd_bench.test` runs the testbench on stand-in ladders
(28 tests, 10 of them on the small ladder): the 8-unit figures as worked
out, r_err_pct just past and just inside 5 % in both directions, the `_u8`
figures printed by a run of 8 units and by no run of 64, the signed INL of
T4, an open unit (no figure), `units = 8` without the small cell (ngspice
fails) and `units = 16` (no figure).

## 11. Not checked here

- Gradients. The kit models random mismatch only. A linear gradient of
  rsh along the 96 um row bends the ladder into a bow, which no row sees.
- Head mismatch. The heads are 17.5 % of the unit and have no mismatch in
  the model, so contact spread is not in the INL figure.
- The INL of `rpl_8_05x1` is printed but held by no row, and it is not
  run with mismatch.
- Tap settling. With about 1 fF a tap and 400 Ohm a unit, the ladder
  settles in nanoseconds, which was not simulated.
- The ladder current itself. I_L is ideal in the bench, so its accuracy
  and temperature drift belong to the mirror's bias, not to this cell.
