# MIM capacitor array `cmim_array`

`cmim_array` draws `cap_cmim` units of W x L um on a grid of ROWS x COLS
active units, surrounded by a ring of dummy units, and assigns every active
unit to a capacitor through a map. It serves ratioed and split capacitors,
such as the two common-centroid halves of the OTA's compensation capacitor
C_G. The netlist writer `cmim_array_spice` takes the same parameters and
writes the LVS subcircuit.

## 1. Construction

Each unit consists of three shapes, all drawn by the library (the kit's
device generator is not used):

- the MIM (Magic type `mimcap`), W x L um;
- the Metal5 bottom plate, larger than the MIM by MIM.c (0.60 um) on every side;
- the MIM contact area (`mimcc`, TopVia1 cuts over the MIM, TopMetal1 above
  them), inset 0.20 um from the MIM edge so that no TopMetal1 edge lies on
  the MIM edge.

Units are placed on a pitch of W + 1.2 um + channel in x and L + 1.8 um in
y (Metal5 plates Mn.f = 0.60 um apart). To the right of every column is a
channel that carries one vertical Metal4 track per net, in this order: the
top plates' nets, the rail, then the bottom plates' nets. Each unit reaches
its two tracks through tabs into its own channel:

- bottom plate: a Metal5 tab at the foot of the plate and a Via4 onto the track;
- top plate: a TopMetal1 tab at the head of the MIM, one TopVia1 onto a
  Metal5 pad in the channel, and a Via4 onto the track.

Every bottom tab crosses every top track once, so the coupling added to each
capacitor is the same, and the rail track shields the bottom tracks from the
top tracks along the whole array. Below the array, one Metal3 bus per net
joins the tracks of that net. The port label sits at the left end of each bus.

The channel width follows from the number of tracks: the first track is
Mn.f plus half a pad from the plate, tracks are 0.80 um apart, and the last
top-plate pad keeps TM1.b (1.64 um) from the next column's top plate. The
smallest unit is 2.05 x 3.20 um. Its width is set by TM1.a inside the inset
and its length by the bottom tab, which keeps Mn.f from the top pad. The
largest unit area is MIM.g (5625 um2).

The rule values come from the rule table of the library. These rules were
added with their values from the kit's KLayout deck (SG13G2 Layout Rules,
sections 5.17, 5.21, 5.22 and 6.11): MIM.a to MIM.g, TV1.a to TV1.d, TM1.a,
TM1.b and Mn.f.

## 2. Interface

The drawing proc and the writer are called as follows:

    ::sautune::cmim_array      NAME W L ROWS COLS MAP ?-caps LIST? ?-nets DICT? ?-rail NET?
    ::sautune::cmim_array_spice NAME W L ROWS COLS MAP ?options?

The map is written top row first, with rows separated by "/". Each capital
letter names a capacitor, and D marks an inner dummy. The parameters and
options are listed in the following table.

| parameter | meaning | default |
|---|---|---|
| W, L | unit MIM size in um, on the 5 nm grid | |
| ROWS, COLS | active units, without the dummy ring | |
| MAP | assignment, e.g. `ABAB/BABA` | |
| -caps | capacitor letters that must each hold a unit | the map's letters |
| -nets | letter -> `{t TOPNET b BOTTOMNET}` | `T<letter>`, `B<letter>` |
| -rail | net of both plates of every dummy | `VSS` |

The ports are each capacitor's top net and then its bottom net, in letter
order, followed by the rail. A net shared by two capacitors is listed once.
The ports of the two instances are given in the table below.

| port | cmim_10p | cmim_1to3 |
|---|---|---|
| TA | top plate of A (32 units) | top plate of A (1 unit) |
| BA | bottom plate of A | bottom plate of A |
| TB | top plate of B (32 units) | top plate of B (3 units) |
| BB | bottom plate of B | bottom plate of B |
| VSS | both plates of the 36 dummies | both plates of the 12 dummies |

The following inputs are refused with an error, before anything is drawn
or written: a map character other than A to Z, a row of the wrong length, the wrong number of
rows, an empty map or row, a map of dummies only, a letter that is not in
-caps, a -caps letter with no unit, -nets for a capacitor the map lacks or
without both t and b, a top plate on the rail, both plates on one net, a unit
side off the grid, below the smallest unit or above MIM.g, and unknown options.

A bottom plate may be the rail itself, as for a capacitor to ground
(`-nets {A {t G b VSS}} -rail VSS`). The rail is then one port and one
track, shared by the capacitor's bottom plates and the dummies.

The writer gives one `cap_cmim` line per capacitor (top plate first, w, l
and m = its units) and one line for the dummies with both ends on the rail.
signoff's LVS merges the extracted parallel units and accepts m, and it
matched the dummy line as drawn.

## 3. Instances

Two instances are listed in the cell list and in `[library] cells` of the
primitives' sign-off. Their sizes and capacitances are given in the table
below.

| cell | call | active units | dummies | outline (um) | area (um2) | C from the kit's figures |
|---|---|---|---|---|---|---|
| cmim_10p | `10 10 8 8 <checkerboard> -caps {A B}` | 2 x 32 of 10 x 10 um | 36 | 170.81 x 121.80 | 20805 | 2 x 4.851 pF |
| cmim_1to3 | `4 4 2 2 AB/BB` | 1 + 3 of 4 x 4 um | 12 | 44.81 x 27.00 | 1210 | 24.64 fF + 73.92 fF |

The checkerboard of cmim_10p starts with A at the top left. The centroids
of A and B both lie at the centre of the array, so the map is common
centroid. On this pitch the capacitance density is 0.47 fF/um2, against
the 1.5 fF/um2 of the MIM alone. The dummy ring accounts for 36 of the 100
units.

## 4. Testbench

The testbench `benches/cmim_ratio.sp` joins TA and TB and returns them to
ground through a 0 V meter. BA and BB each have their own source, and VSS
is ground. The AC run at 100 kHz drives BA with 1 V while BB is held at AC
ground, and then the other way round. The capacitance of each half is
calculated as C = Im(I_meter)/(2 pi f).

The meter current contains the cap_cmim devices and the extracted
coupling from the driven bottom net to TA and TB. It does not contain the
bottom net's capacitance to the substrate, the rail or the other bottom
net, because those currents return through the sources. Nor does it
contain any capacitance of the top nets, which sit at 0 V.

The figures that the testbench prints are listed in the following table.

| figure | meaning |
|---|---|
| c_a_pf, c_b_pf | capacitance of each half (pF) |
| c_total_pf | c_a_pf + c_b_pf |
| ratio_err_pct, abs_ratio_err_pct | 100 (C_A/C_B - 1), signed, and its magnitude |
| c_kit_pf | 64 units x (W L CMIMA + 2 (W + L) CMIMP) = 9.7024 pF |
| total_dev_pct | 100 (c_total_pf / c_kit_pf - 1) |
| loss_a, loss_b | in-phase over quadrature meter current |
| c_a_ramp_pf, c_b_ramp_pf, ramp_dev_pct | the same capacitances from a 1 V/us transient ramp, C = I/(dV/dt), and their total's deviation from the AC total |

CMIMA = 1.5 fF/um2 and CMIMP = 40 aF/um are the typical values of SG13G2
Process Specification, section 2.12 MIM Capacitor. They equal the kit's
model `cmim_core` (CJ = cap_carea = 1.5e-15 at tt, CJSW = 40e-18, both
with lengths in um).

## 5. Characterisation rows

The two rows on cmim_10p are given in the following table.

| row | figure | limit | corners |
|---|---|---|---|
| cmim_ratio_nominal | cmim_ratio.abs_ratio_err_pct | at most 0.1 % | tt, ss, ff, no mismatch |
| cmim_total_tt | cmim_ratio.total_dev_pct | -5 % to +5 % | tt only |

cmim_ratio_nominal checks the systematic ratio error. The halves are equal
by construction, so an error above 0.1 % (4.9 fF in 4.85 pF) is a layout or
netlist fault. One unit lost or misassigned gives 3.2 %.

cmim_total_tt compares the total capacitance with the documented area and
perimeter capacitance. It holds only at tt, because the kit's cap corners
bcs (ff) and wcs (ss) scale the area capacitance by 0.9 and 1.1. The
documented figure is a typical one.

## 6. Results

Run C1 was `taskset -c 4,5 signoff run signoff/prims.toml -v` (signoff
1.6c) on commit 88f15b4. It ended `SIGNOFF PASS prims: 5 passed; not
applicable: lef, rebuilt, goals, faults`, with drc, lvs and pex passing on
cmim_10p and cmim_1to3 (3 devices and 5 ports each). The figures below are
taken from the run's `spec/values.csv` and its `spec/cmim_ratio/*/run.log`.
Run C2, the same command on commit 328c043 (with this datasheet and the
pending list without `r1:primitive:cmim_array`), ended `SIGNOFF PASS` with
the same figures, and `bash tests/run.sh` after it reported 133 tests
passed and none failed.
The extraction of cmim_10p holds 100 cap_cmim devices (32 on TA/BA, 32 on
TB/BB and 36 on VSS/VSS) and 1151 fF of wiring.

The results at each corner are given in the following table.

| corner | C_A (pF) | C_B (pF) | ratio_err_pct (%) | total (pF) | total_dev_pct (%) | ramp against AC (%) |
|---|---|---|---|---|---|---|
| tt, 27 C | 4.901852 | 4.900534 | +0.02689 | 9.80239 | +1.031 | +8.0e-05 |
| ss, 85 C, cap wcs | 5.383001 | 5.381683 | +0.02449 | 10.76468 | +10.95 | +7.9e-05 |
| ff, -40 C, cap bcs | 4.420837 | 4.419519 | +0.02982 | 8.84036 | -8.885 | +8.2e-05 |

- cmim_ratio_nominal: the worst value is 0.0298 % at ff, against 0.1 %, so
  the row is met.
- cmim_total_tt: +1.031 % at tt, against plus or minus 5 %, so the row is met.
- The in-phase part of the meter current is 5e-9 of the quadrature part.
  The kit's 55 mOhm series resistance is negligible at 100 kHz.

## 7. Hand calculation and second method

The hand calculation, at tt, starts from the unit value:
10 x 10 um2 x 1.5 fF/um2 + 2 (10 + 10) um x 40 aF/um = 151.6 fF. A half of
32 units is 4.8512 pF, and the 64 units give 9.7024 pF (c_kit_pf). The
extracted wiring couples BA to TA by 40.512 fF and to TB by 10.144 fF, and
BB to TB by 31.664 fF and to TA by 17.674 fF. The hand values are then
C_A = 4.901856 pF and C_B = 4.900538 pF, against 4.901852 pF and 4.900534 pF
from the AC run (1e-6 apart), and a ratio error of +0.02689 %, the same as
the testbench's.

The whole ratio error is the 1.32 fF by which A's wiring coupling
(50.66 fF) exceeds B's (49.34 fF). It scales inversely with the device
capacitance over the corners (0.0245 % at wcs, 0.0298 % at bcs). The
+1.03 % in the total is the same 100 fF of wiring. About 62 fF of it is
the extractor's fringe from each top plate's TopMetal1 edge onto its own
Metal5 plate: 0.965 fF for a lone 10 x 10 um unit, measured with Magic on
a single unit outside the project runs. The rest comes from the tabs and
the track crossings.

The second method is the transient ramp of the same testbench. It gives
4.901856 pF and 4.900538 pF at tt, within 1e-4 % of the AC total at
every corner.

`tests/cmim_hand.tcl` (in `tests/run.sh`) repeats this check on every
run. It runs the testbench at tt, reads the simulated netlist, and compares
C_A and C_B with the hand values within 1e-4. It also recomputes
ratio_err_pct from the printed halves and from the hand values (within
0.002 %), recomputes c_kit_pf from the cell list's plan, and requires the
ramp values within 1e-4 of the AC values.

## 8. cmim_1to3

### 8.1 Testbench and figures

`benches/cmim_ratio.sp` also holds cmim_1to3. Its bottom plates share the
sources of cmim_10p, so both arrays are driven in the same two AC runs and
ramps, and its joined top plates return to ground through a meter of their
own (Vm3). The bottom nets of the two arrays do not load each other,
because the sources are ideal. The figures of cmim_10p keep their names.
cmim_1to3 prints its figures in fF, as listed in the following table.

| figure | meaning |
|---|---|
| c_a_1to3_ff, c_b_1to3_ff | capacitance of A (1 unit) and B (3 units) (fF) |
| c_total_1to3_ff | their sum |
| ratio_1to3 | C_B/C_A |
| ratio_1to3_err_pct, abs_ratio_1to3_err_pct | 100 (C_B/(3 C_A) - 1), signed, and its magnitude |
| c_kit_1to3_ff | 4 units x (16 um2 CMIMA + 16 um CMIMP) = 98.56 fF |
| total_1to3_dev_pct | 100 (c_total_1to3_ff / c_kit_1to3_ff - 1) |
| c_a_1to3_ramp_ff, c_b_1to3_ramp_ff, ramp_1to3_dev_pct | the ramp values and their total's deviation from the AC total |

While extending the testbench, 2 pi f was found to pass through a shell
variable of six digits, which made every AC capacitance 7.5e-7 low. Each
line now writes 2 pi f out. The cmim_10p figures moved accordingly
(C_A = 4.901856 pF, equal to the hand value of section 7, and ramp
against AC below 1e-5 %).

### 8.2 Rows

The two rows on cmim_1to3 are given in the following table.

| row | figure | limit | corners |
|---|---|---|---|
| cmim_1to3_ratio_nominal | cmim_ratio.abs_ratio_1to3_err_pct | at most 1 % | tt, ss, ff, no mismatch |
| cmim_1to3_total_tt | cmim_ratio.total_1to3_dev_pct | -5 % to +5 % | tt only, for the reason of cmim_total_tt |

### 8.3 Derivation of the ratio bound

Each capacitor is its units plus the extracted coupling from its bottom
net to both top nets. In the extraction of run R4 (section 8.4) the values
are the following: BA to TA 0.840 fF and to TB 0.318 fF, 1.158 fF in all,
which is 4.70 % of A's unit of 24.64 fF; BB to TB 1.932 fF and to TA
1.259 fF, 3.191 fF in all, which is 4.32 % of B's 73.92 fF. The nominal
ratio error is then

    C_B/(3 C_A) - 1 = (1 + 0.0432)/(1 + 0.0470) - 1 = -0.364 %

at tt. The units grow at the wcs cap corner and shrink at bcs, while the
coupling stays, so the error is -0.333 % at ss and -0.402 % at ff.

The bound is **1 %**, 2.5 times the worst nominal error. It is exceeded by
every unit fault: a lost B unit gives -33.3 %, a B unit on A's nets
-66.7 %, and a lost A unit leaves C_A at about its 1.16 fF of coupling.
Of the wiring, it is exceeded by 0.17 fF more or 0.35 fF less on A, or by
0.49 fF less or 1.05 fF more on B, against the 1.09 fF of coupling that
each unit carries on average.

### 8.4 Results

Run R4 was `make clean`, `taskset -c 4-7 make layout netlist`, then
`taskset -c 4-7 signoff run signoff/prims.toml -v` (signoff 1.6c) on
commit 4a9fb2f. It ended `SIGNOFF PASS prims: 5 passed; not applicable:
lef, rebuilt, goals, faults`, with both rows of section 8.2 met. The
results at each corner are given in the following table.

| corner | C_A (fF) | C_B (fF) | C_B/C_A | ratio_1to3_err_pct (%) | total (fF) | total_1to3_dev_pct (%) | ramp against AC (%) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 25.7976 | 77.1107 | 2.98907 | -0.3645 | 102.908 | +4.412 | -1e-14 |
| ss, 85 C, cap wcs | 28.2034 | 84.3282 | 2.99000 | -0.3334 | 112.532 | +14.18 | -1.3e-06 |
| ff, -40 C, cap bcs | 23.3924 | 69.8952 | 2.98794 | -0.4019 | 93.288 | -5.349 | +9.1e-06 |

- cmim_1to3_ratio_nominal: the worst value is 0.402 % at ff, against 1 %,
  so the row is met.
- cmim_1to3_total_tt: +4.412 % at tt, against plus or minus 5 %, so the row
  is met, with 0.59 % (0.58 fF) to spare. The excess is the 4.35 fF of
  coupling in the figure, 1.09 fF a unit. A 4 x 4 um unit carries about
  4.4 % of tab and fringe coupling against 1 % for 10 x 10 um, so a unit
  much smaller than 4 x 4 um in this layout would miss the 5 %.

### 8.5 Hand calculation

The hand values at tt are C_A = 24.64 + 1.158 = 25.7976 fF and
C_B = 73.92 + 3.191 = 77.1107 fF, equal to the AC run's values to 1e-6, and
a ratio error of -0.3645 %. The ramps give the same values within 1e-5 %.

`tests/cmim_hand.tcl` now reads both subcircuits of the simulated netlist.
For cmim_1to3 it checks that the plan holds 1 unit of A and 3 of B,
compares C_A and C_B with the hand values within 1e-4 and the ramp values
with the AC values within 1e-4, recomputes ratio_1to3 and
ratio_1to3_err_pct from the printed halves and the error from the hand
values (within 0.002 %), and recomputes c_kit_1to3_ff and
total_1to3_dev_pct. It failed, as it must, on scratch copies of the
testbench with C_B doubled, with c_kit_1to3_ff not printed, and with the
ratio computed as 9 C_A/C_B.

`tests/lib_cmim_bench.test` runs the testbench on stand-in arrays of
ideal capacitors (15 tests): the halves in order, the ratio error just
past and just inside 1 % with B high and low and with A high and low, the
total just past and inside 5 % both ways, a lost B unit (-33.3 %), a
missing A (no finite ratio below 1 %) and a missing cmim_1to3 (no figure).

## 9. Not checked

- Mismatch is not checked. The kit's mismatch library gives each cap_cmim
  a 1 % / sqrt(W L / um2) area spread, which is 0.1 % for a 10 x 10 um unit.
  Over 32 units a half, the ratio sigma is about 0.025 %. No row holds it.
- The voltage coefficient is not checked. The model cmim_core has none,
  while the process specification gives VCMIM1 and VCMIM2 (section 2.12).
- Mismatch of cmim_1to3 is not checked either. A 4 x 4 um unit has a
  0.25 % area spread, so the 1:3 ratio has a sigma of about 0.29 %.
- The top nets' capacitance to the substrate and rail (85 fF on TA, 176 fF
  on TB in cmim_10p) is outside the figure, by the testbench's construction.
  TB carries more of it because its track runs beside the rail track. The
  bottom nets are unequal in the same way (BA: 152 fF to VSS and 50 fF to
  the substrate; BB: 17 fF and 89 fF), and TA couples to TB by 187 fF and
  BA to BB by 205 fF. None of this enters the ratio when the top plates are
  joined, as for C_G. A use of the two halves with separate top plates, or
  with driven bottom plates that must load equally, would need a
  symmetric track order.
