# mirror_ota: first design study

`mirror_ota` is the two-stage amplifier that holds IN at VC in the
trimmable mirror. The first stage is a cascoded differential stage with a
p-channel input pair, IN on its non-inverting input and VC on its inverting
input, into node G. The compensation capacitor C_G (cap_cmim) is placed from
G to VSS, and the n-channel sink Mo (gate G, drain SO) is the second stage.
G rises with IN, and Mo inverts, so the path from IN to S is inverting when
SO is joined to S. The cell holds no ideal element. Its layout, the
dummy devices that the layout added to the schematic and the rows on the
extracted netlist are given in *mirror_ota layout*.

## 1. Ports

The schematic is `xschem/mirror_ota.sch` with its symbol, netlisted by
`bash xschem/netlist.sh mirror_ota build/netlist`. The ports are listed in
the symbol's order in the next table.

| port  | direction | function |
|-------|-----------|----------|
| VDD   | supply    | 3.3 V |
| VSS   | supply    | ground, bulk of every n-channel device |
| IN    | input     | non-inverting input (gate of MP1) |
| VC    | input     | inverting input (gate of MP2), 1.2 V in every bench |
| IBIAS | input     | bias current into the block, 1 uA in this study |
| G     | output    | first-stage output, gate of Mo, top plate of C_G |
| SO    | output    | drain of Mo, joined to the mirror's S by every bench |

G is brought out so that a bench can read the first stage without reaching
into the cell. The mirror's own port list (issue 9, item 2) does not
include it.

## 2. Devices

Every device is an sg13_hv_nmos or sg13_hv_pmos drawn as one instance. The
input pair and the load are the matched pairs whose mismatch sets the
offset, and each device of both is 100 um2. The next table lists the
devices.

| device   | type | W/L (um)     | ng, m  | drain, gate, source, bulk | role |
|----------|------|--------------|--------|---------------------------|------|
| MB0      | n    | 2/4          | 1, 20  | IBIAS, IBIAS, VSS, VSS    | IBIAS diode |
| MB1      | n    | 2/4          | 1, 1   | PB, IBIAS, VSS, VSS       | IBIAS/20 |
| MB2      | p    | 2/10         | 1, 25  | PB, PB, VDD, VDD          | p diode, unit IBIAS/500 |
| MT       | p    | 2/10         | 1, 2   | TS, PB, VDD, VDD          | tail, 2 units |
| MB3      | p    | 2/10         | 1, 1   | VBN, PB, VDD, VDD         | n cascode bias, 1 unit |
| MB4      | n    | 2/20         | 1, 1   | VBN, VBN, VSS, VSS        | n cascode gate VBN |
| MB5      | n    | 2/20         | 1, 1   | VBP, VBN, VSS, VSS        | sink for MB6, 1 unit |
| MB6      | p    | 1/20         | 1, 1   | VBP, VBP, TS, VDD         | p cascode gate VBP |
| MP1, MP2 | p    | 20/5         | 2, 1   | A1/A2, IN/VC, TS, VDD     | input pair, 100 um2 |
| MP3, MP4 | p    | 10/2         | 1, 1   | X1/G, VBP, A1/A2, VDD     | p cascodes |
| MN3, MN4 | n    | 10/2         | 1, 1   | X1/G, VBN, Y1/Y2, VSS     | n cascodes |
| MN1, MN2 | n    | 10/10        | 1, 1   | Y1/Y2, X1, VSS, VSS       | load, 100 um2 |
| MO       | n    | 4/4          | 1, 1   | SO, G, VSS, VSS           | sink Mo |
| CG       | cap_cmim | 81.6 x 81.6 | 1   | G, VSS                    | C_G, 10.0 pF |

The load is a low-voltage cascode mirror: the gates of MN1 and MN2 are tied
to X1, the drain of the diode-side cascode, so that Y2 sits only a few UT
above VSS and G can swing low. The p cascode gate VBP is made by MB6, a
narrow p device between the tail node TS and VBP. Because it hangs from TS,
VBP follows the input common mode, and the pair keeps nUT ln(200), about
0.16 V at 27 C, across it. MB6 takes one unit from the tail as a
common-mode current, so its mismatch does not enter the offset. The bulk of
the input pair is on VDD. The body effect raises TS by about 0.4 V and with
it the top of G's swing, which Mo needs at 1 uA and gain 30.

## 3. Bias

The divider takes IBIAS down in two mirrors of unit devices, 20 to 1 in
n-channel devices and 25 to 1 in p-channel devices, to a unit of IBIAS/500
(2 nA at IBIAS = 1 uA). The tail carries two units. MB6 takes one of them,
so each input device carries one unit. The next table gives the branch
currents at IBIAS = 1 uA, worked out by hand, against the simulation at tt,
27 C (`ota_study.tcl hand`, section 9).

| branch           | by hand | simulated |
|------------------|---------|-----------|
| IBIAS            | 1 uA    | 1 uA (source) |
| MB1 and MB2      | 50 nA   |           |
| tail MT          | 4 nA    |           |
| each input device | 1 nA   | 1.069 nA  |
| MB3 and MB4      | 2 nA    |           |
| total from VDD   | 1.056 uA | 1.0601 uA |

The 7 % excess in the input devices comes from the drain voltages of the
mirrors, which differ between diode and output. gm_a/C_G scales with IBIAS,
so an IBIAS above about 2 uA would pass the 8.87e3 rad/s of the loop
arithmetic at ff, -40 C (section 4).

## 4. First-stage gain at the mirror's operating points

The simulated figures in sections 3 to 9 come from `study/ota_study.tcl` at commit
2c9f1b7, run as `taskset -c 6,7 tclsh study/ota_study.tcl ol` (and `offset`,
`swing`, `loop`, `hand`), each ngspice run in its own folder under
build/ota with one thread. The bench `benches/ota_ol.sp` holds Mo's drain at
V(S) and lets a DC servo move IN until Mo sinks Iin (1 + A + K), so that G
sits at its level for the point. K is the keeper's ratio `sizing::kdd` and
V(S) is VC less M1's VGS, both from the sizing package. An inductor of
1e12 H opens the servo for AC, and A1 is |v(G)/v(IN)| at 0.1 mHz. The
servo's swing is limited to 50 mV, because with a linear servo the
operating point failed at 1 uA and settled on a false solution at 85 C.
The bench has since become the sign-off bench of section 11, which takes K
and V(S) from mirror_core in the same deck instead of the sizing package;
the study's `ol`, `offset`, `loop` and `hand` commands now run that deck.

The points are Iin = 1 nA and 1 uA at gains 0.03 and 30 as the issue asks,
plus 1 uA at gain 10, which is the phase-margin row with the largest
current in Mo (12.6 uA). At 1 uA and gain 30, M2 carries 30 uA and Mo
33 uA. The next table gives A1 in dB at every corner and temperature.

| corner | temp (C) | 1 nA, 0.03 | 1 nA, 30 | 1 uA, 0.03 | 1 uA, 10 | 1 uA, 30 |
|--------|----------|------------|----------|------------|----------|----------|
| tt     | -40      | 90.7       | 90.8     | 91.0       | 91.3     | 91.5     |
| tt     | 27       | 90.3       | 90.6     | 90.9       | 91.2     | 91.3     |
| tt     | 85       | 81.7       | 84.7     | 85.1       | 85.1     | 84.9     |
| ss     | -40      | 91.1       | 91.2     | 91.4       | 91.7     | 91.9     |
| ss     | 27       | 90.7       | 90.8     | 91.2       | 91.4     | 91.5     |
| ss     | 85       | 83.8       | 85.1     | 85.4       | 85.3     | 85.1     |
| ff     | -40      | 90.3       | 90.4     | 90.7       | 90.9     | 91.2     |
| ff     | 27       | 89.6       | 90.2     | 90.6       | 90.8     | 91.1     |
| ff     | 85       | 76.5       | 83.6     | 84.8       | 84.8     | 84.7     |

The least gain is 76.5 dB at ff, 85 C, 1 nA and gain 0.03, 6.5 dB above
the 70 dB target. At 85 C the gain is 5 to 9 dB below that at 27 C at every
point. Section 11.4 traces this to the drain junction of the p cascode MP4
on G. By the estimate in section 3.3 of
the architecture, 76.5 dB puts the first stage's share of the linearity error at
50 ln(100)/A1 = 0.03 %.

The next table gives V(G) in volts at the same points.

| corner | temp (C) | 1 nA, 0.03 | 1 nA, 30 | 1 uA, 0.03 | 1 uA, 10 | 1 uA, 30 |
|--------|----------|------------|----------|------------|----------|----------|
| tt     | -40      | 0.515      | 0.586    | 0.863      | 1.116    | 1.375    |
| tt     | 27       | 0.419      | 0.513    | 0.819      | 1.110    | 1.415    |
| tt     | 85       | 0.325      | 0.439    | 0.780      | 1.110    | 1.462    |
| ss     | -40      | 0.559      | 0.630    | 0.913      | 1.174    | 1.447    |
| ss     | 27       | 0.463      | 0.557    | 0.869      | 1.169    | 1.489    |
| ss     | 85       | 0.368      | 0.483    | 0.829      | 1.169    | 1.540    |
| ff     | -40      | 0.468      | 0.538    | 0.810      | 1.056    | 1.305    |
| ff     | 27       | 0.374      | 0.466    | 0.767      | 1.049    | 1.341    |
| ff     | 85       | 0.280      | 0.393    | 0.728      | 1.048    | 1.384    |

gm_a/C_G, read from the unity-gain frequency of the same runs, spans
2262 rad/s (ss, 85 C) to 4483 rad/s (ff, -40 C), below the 8.87e3 rad/s
that `sizing::loop::gma_cg_worst 45` allows. The systematic input offset
at these points is 1 uV to 81 uV.

## 5. Output swing and the size of Mo

G must stay inside the first stage's swing while Mo sinks from about
2.5 nA (1 nA at gain 0.03) to 33 uA (1 uA at gain 30), with its drain at
V(S), 0.5 to 0.75 V. The command `ota_study.tcl swing CORNER TEMP VSO` of
commit 2c9f1b7 stepped Mo's current at a fixed drain voltage. It was
removed when the bench came to take its point from mirror_core (section
11). The next table gives the edges it found.

| corner, temp | V(SO) | A1 at the low edge | A1 at the high edge |
|--------------|-------|--------------------|---------------------|
| ff, 85 C     | 0.72 V | 68.7 dB at G = 0.241 V, 77.7 dB at 0.289 V | 81.2 dB at G = 1.719 V |
| ss, 85 C     | 0.60 V | 76.4 dB at G = 0.276 V | 85.1 dB at 1.500 V, 36.3 dB at 1.975 V |
| ss, -40 C    | 0.50 V | 91.0 dB at G = 0.499 V | 91.4 dB at 1.716 V, 73.3 dB at 2.101 V |

The first stage holds 70 dB from G of about 0.25 V at ff, 85 C up to at
least 1.5 V at ss, 85 C. Mo is 4/4 um (W/L = 1) so that the operating
points of section 4 fall between 0.28 V and 1.54 V. A wider Mo (40/2 um, in
the first schematic of commit 06cd024, run by hand with the limited servo)
put G at 0.21 V at tt, 85 C, 1 nA, where A1 fell to 62.8 dB.
A narrower one raises the low end but cannot sink 33 uA below the top of
the swing. At 1 uA Mo is in moderate inversion and, at gain 10 and 30, in
its linear region (V(S) of about 0.5 V against V(G) - VT of about 0.5 V),
so its transconductance is well below (1 + A + K) gm1 there (section 8).

## 6. Offset

The offset is V(IN) - VC in `ota_ol` with the kit's mismatch models
(`mos_<corner>_mismatch`, `.option seed=1` to `40`, one ngspice run a
sample) at Iin = 10 nA and gain 1. The seeds are the same at every corner,
so the nine rows below are not independent draws. The next table gives
the figures of `ota_study.tcl offset`.

| corner | temp (C) | mean (mV) | sigma (mV) | least (mV) | greatest (mV) |
|--------|----------|-----------|------------|------------|---------------|
| tt     | -40      | -0.059    | 1.200      | -3.035     | 1.991         |
| tt     | 27       | -0.056    | 1.183      | -2.985     | 1.978         |
| tt     | 85       | -0.046    | 1.167      | -2.927     | 1.971         |
| ss     | -40      | -0.059    | 1.205      | -3.049     | 1.995         |
| ss     | 27       | -0.057    | 1.188      | -3.000     | 1.982         |
| ss     | 85       | -0.049    | 1.172      | -2.944     | 1.973         |
| ff     | -40      | -0.058    | 1.195      | -3.020     | 1.988         |
| ff     | 27       | -0.056    | 1.178      | -2.970     | 1.974         |
| ff     | 85       | -0.035    | 1.161      | -2.901     | 1.976         |

By the kit's Pelgrom figures (4.5 mV um for sg13_hv_pmos and 7 mV um for
sg13_hv_nmos), the pair contributes sqrt(2) 0.45 mV and the load
sqrt(2) 0.70 mV, referred to the input by gm_n/gm_p, which is near 1 with
both in weak inversion. The sum is 1.18 mV, against 1.16 to 1.21 mV
simulated. The target of issue 9 is a sigma near 2 mV or less, and
section 3.4 of the architecture budgets sigma_tot = 2 mV for the mirror pair and
the OTA together. The OTA alone takes 1.2 mV of it, so with M1/M2 at
0.5 mV the total is about 1.3 mV.

## 7. Quiescent share

The OTA draws 1.060 uA from VDD at every operating point, IBIAS included
(`idd` of `ota_ol`, 1.0595 to 1.0613 uA over the 45 points of section 4). IBIAS itself is
94 % of it. Mo's current is the mirror's own current and is not counted.
Against the 10 uA limit of the quiescent row this leaves about 9 uA for the
ladder, the keeper and the selector.

## 8. Closed loop with mirror_core

The bench `benches/ota_loop.sp` joins `mirror_core` (its schematic,
`build/netlist/mirror_core.spice`) and `mirror_ota` with SO on S, 1 pF on
IN, OUT at 1.2 V and the keeper's drain on its own 3.3 V source. It finds
VG2 for the gain by the secant search of `loop_ideal`, then breaks the loop
at the OTA's non-inverting input with a series source and reads
T = -v(IN)/v(INO) from 0.1 mHz to 100 kHz, with the phase unwrapped. The
package's figures (`sizing::loop::figures`) are fed with the bench's K and
Mo's transconductance from the closed loop's operating point, and with A1
and gm_a/C_G from `ota_ol` at the same point. The next table compares them
(`ota_study.tcl loop CORNER TEMP IIN GAIN`).

| corner, temp | Iin, gain | T0 bench | T0 package | fu bench | fu package | PM bench | PM package |
|--------------|-----------|----------|------------|----------|------------|----------|------------|
| tt, 27 C     | 1 nA, 0.1  | 47342 | 47357 | 651.2 Hz | 669.2 Hz | 70.52 deg | 71.15 deg |
| ss, 85 C     | 1 nA, 0.1  | 22859 | 22876 | 493.3 Hz | 505.4 Hz | 71.40 deg | 72.24 deg |
| ff, -40 C    | 1 nA, 0.1  | 45614 | 45803 | 923.4 Hz | 946.9 Hz | 70.04 deg | 70.54 deg |
| tt, 27 C     | 10 nA, 0.03 | 45625 | 45818 | 652.7 Hz | 658.9 Hz | 86.93 deg | 88.04 deg |
| tt, 27 C     | 1 uA, 10   | 5378  | 5097  | 71.8 Hz  | 68.3 Hz  | 89.88 deg | 90.01 deg |

At tt, 27 C, 1 nA and gain 0.1 the closed loop puts G at 0.4208 V, against
0.4205 V in `ota_ol`, and the keeper's ratio is 1.560 against kdd 1.534.
Mo's transconductance there is 74.9 nS at 2.63 nA, a slope factor of 1.37
for a grounded source. The package leaves out C_S beyond the gate-source
capacitance of M2 and MK and the OTA's own second poles, and still agrees
within 1.2 degrees. At 1 uA and gain 10 the crossover falls to 72 Hz,
because Mo runs in its linear region (section 5). The margin is then large,
but the loop is about 9 times slower than at 1 nA.

## 9. Hand checks

Each kind of figure above is compared once with a hand calculation or a
second simulation by `taskset -c 6,7 tclsh study/ota_study.tcl hand` at
tt, 27 C, 1 nA, gain 0.1. The command fails if a figure misses its limit.
The next table gives its output.

| figure | simulated | check | miss | limit |
|--------|-----------|-------|------|-------|
| quiescent current | 1.0601 uA | 1.056 uA, branch sum of section 3 | +0.39 % | 5 % |
| gm_a/C_G | 3045.2 rad/s | 3049.1 rad/s, gm of MP2 from the operating point over C_G | -0.13 % | 5 % |
| A1 | 90.25 dB | closed-loop T0 47342 against 47357 from A1 | -0.03 % | 5 % |
| crossover | 651.2 Hz | 669.2 Hz, package | -2.7 % | 20 % |
| phase margin | 70.52 deg | 71.15 deg, package | -0.63 deg | 10 deg |
| offset sigma | 1.183 mV | 1.177 mV, Pelgrom sum of section 6 | +0.5 % | none |

The offset sigma is compared by reading the two figures, not by the
command. C_G is taken from the cap_cmim symbol's formula (1.5 fF/um2 and
40 aF/um of edge), 10.0 pF.

## 10. Open items and weaknesses

- The rows `ota_gain` and `ota_offset` are stretch rows until
  `mirror_ota` has a layout (section 11).
- The low end of G's swing is the tight side. At ff, 85 C the first stage
  falls below 70 dB for G under about 0.25 V, and the point at 1 nA and
  gain 0.03 sits at 0.28 V. More room would need a lower Y2 or a sink that
  runs at a higher gate voltage at a few nA, and neither was tried.
- A1 drops by 5 to 9 dB at 85 C, because the drain junction of MP4 takes
  20 to 53 % of the conductance at G there (section 11.4). A smaller drain
  diffusion of MP4 was not tried.
- At -40 C, Y2 sits at 82 mV at ss (about 4 UT). The gain is still 91 dB,
  because the cascode MN4 carries it, but MN2 is at the edge of saturation.
- gm_a/C_G follows IBIAS directly. IBIAS = 1 uA is this study's choice, and
  it must stay below about 2 uA for the loop arithmetic's 45 degrees.
- The loop break at the OTA's input leaves the input pair's gate capacitance
  off IN. The whole mirror's operating point gives 127 fF for it, 8 % of
  the 1.615 pF at IN (*mirror*, section 4.2), so the study's IN pole is
  about 8 % high. The Tian probe between SO and S is in the `loop` bench of
  the whole mirror, not in this study.
- The tail slews C_G at 2.1 nA/10 pF, about 0.2 V/ms. Steps, start-up and
  settling were not simulated.
- The study's offset samples use seeds 1 to 40 at every corner. No layout,
  DRC or LVS of `mirror_ota` exists.

## 11. Rows in the sign-off

The sign-off configuration lists `mirror_ota` with its schematic and no
layout, and holds two rows of its own on the bench `ota_ol`
(`benches/ota_ol.sp`). A row on a cell with no layout cannot pass, so both
are stretch rows until the layout exists and are binding from then on. The
figures of this section come from
`taskset -c 4,5 signoff sim signoff/mirror.toml ota_ol -j 2 --schematic` at
commit 343eb15, which took 42.9 s on two cores for 36 gain runs and 120
mismatch runs. The next table gives the rows and their worst points.

| row        | figure | limit | points | worst | where | status |
|------------|--------|-------|--------|-------|-------|--------|
| ota_gain   | A1 (dB) | at least 70 dB | 3 corners, 3 temperatures, 4 operating points | 76.56 dB | ff, 85 C, 1 nA, gain 0.03 | met on the schematic (stretch) |
| ota_offset | V(IN) - VC, mean and mean +/- 3 sigma of 40 samples | -8.5 to 8.5 mV | tt at -40, 27 and 85 C, Iin 10 nA, gain 1 | -3.45 mV | tt, -40 C | met on the schematic (stretch) |

Under `signoff run` the bench's `mirror_core` is the extracted one, because
that cell has a layout. There the operating point failed at 12 of the 36
gain points and 23 of the 120 samples (run `signoff run
signoff/mirror.toml` at commit 4be4031), with the ideal amplifier's gain at
1e5. From commit 13d8429 that gain is 1e3, and
`taskset -c 4,5,6,7 signoff sim signoff/mirror.toml ota_ol -j 4`
(extracted `mirror_core`, 108 s on four cores) measured every run: A1 from
76.58 to 91.90 dB, least at ff, 85 C, 1 nA, gain 0.03, and the offset's
mean +/- 3 sigma from -3.31 to 3.56 mV (tt, -40 C at both ends). The
tables below are those of the schematic run at 343eb15.

### 11.1 Bench

The bench takes the mirror's operating point from its parameters iin and
gain, which have no defaults. An instance of `mirror_core`, with an ideal
amplifier holding its IN at VC, gives V(S) and the keeper's current IK.
Because S sits one VGS of M1 below VC whatever M2 carries, neither depends
on the gain, and Mo must sink Iin (1 + gain) + IK with its drain at V(S).
The servo of section 4 then sets G for that current. The operating point is
found by search, so the run is voided, not read, when one of the checks in
the next table fails.

| check | limit |
|-------|-------|
| iin and gain | given, and above 0 |
| V(S) of mirror_core | between VSS and VC, which keeps its IN within 0.7 mV of VC |
| IK | above 0 |
| Mo's current against Iin (1 + gain) + IK | within 1e-3 |
| V(IN) - VC of the OTA | within 10 mV |
| V(G) | 0.1 to 2.0 V |

The window for G is the first stage's swing taken wide (Y2 sits at 0.08 to
0.12 V and A2 at 1.8 to 2.1 V over the points), so that a point that loses
gain near an edge shows as a low figure. `tests/lib_ota_ol.test` runs each
check just inside and just past its limit on a stand-in: a behavioural
`mirror_core`, and the real first stage with a source in series with MP1's
gate, its output moved to a node that a source shifts down to G, and Mo
replaced by a linear sink. It also runs a missing, a zero and a garbled
input and a deck without `mirror_ota`, each of which must fail.

The next table gives V(S), K = IK/Iin and V(G) at the points, as the bench
printed them. V(G) is given at the two ends of Mo's current.

| corner | temp (C) | V(S) at 1 nA (V) | V(S) at 1 uA (V) | K at 1 nA | K at 1 uA | V(G) at 1 nA, 0.03 (V) | V(G) at 1 uA, 30 (V) |
|--------|----------|-------|-------|-------|-------|-------|-------|
| tt     | -40      | 0.653 | 0.514 | 1.756 | 1.727 | 0.515 | 1.375 |
| tt     | 27       | 0.752 | 0.574 | 1.560 | 1.534 | 0.420 | 1.415 |
| tt     | 85       | 0.843 | 0.631 | 1.461 | 1.435 | 0.326 | 1.462 |
| ss     | -40      | 0.614 | 0.475 | 1.740 | 1.712 | 0.559 | 1.445 |
| ss     | 27       | 0.713 | 0.535 | 1.549 | 1.523 | 0.463 | 1.490 |
| ss     | 85       | 0.805 | 0.593 | 1.452 | 1.427 | 0.368 | 1.541 |
| ff     | -40      | 0.694 | 0.556 | 1.772 | 1.742 | 0.469 | 1.304 |
| ff     | 27       | 0.792 | 0.614 | 1.571 | 1.544 | 0.374 | 1.341 |
| ff     | 85       | 0.884 | 0.671 | 1.471 | 1.444 | 0.281 | 1.384 |

### 11.2 Gain

The row `ota_gain` holds A1 to at least 70 dB at Iin = 1 nA and 1 uA at
gains 0.03 and 30, at every corner and temperature. The next table gives
A1 in dB.

| corner | temp (C) | 1 nA, 0.03 | 1 nA, 30 | 1 uA, 0.03 | 1 uA, 30 |
|--------|----------|------------|----------|------------|----------|
| tt     | -40      | 90.71      | 90.77    | 91.03      | 91.56    |
| tt     | 27       | 90.28      | 90.57    | 90.88      | 91.28    |
| tt     | 85       | 81.79      | 84.65    | 85.10      | 84.92    |
| ss     | -40      | 91.08      | 91.14    | 91.44      | 91.91    |
| ss     | 27       | 90.67      | 90.84    | 91.15      | 91.49    |
| ss     | 85       | 83.84      | 85.10    | 85.36      | 85.07    |
| ff     | -40      | 90.27      | 90.36    | 90.64      | 91.17    |
| ff     | 27       | 89.61      | 90.19    | 90.62      | 91.08    |
| ff     | 85       | 76.56      | 83.60    | 84.80      | 84.71    |

All 36 points meet the row. The least, 76.56 dB at ff, 85 C, 1 nA and gain
0.03, is 6.56 dB above the limit, at the point where G is lowest (0.281 V).
The figures agree with section 4 within 0.1 dB.

### 11.3 Offset

The row `ota_offset` reads V(IN) - VC at Iin = 10 nA and gain 1 over 40
mismatch samples at tt, and holds the mean and the mean +/- 3 sigma to
+/-8.5 mV. The limit is what the trim range (architecture, section 3.4)
leaves for the OTA. On the shorter, upward side of the range, less the 3
steps that the sizing package's budget holds back, the least room is
28 x 0.3666 mV = 10.26 mV at ff, 85 C. Half a step (0.18 mV) of trim residue
and 3 sigma of M1/M2 (3 x 0.495 mV, from 9.9 mV um over 20 um) leave
8.60 mV, of which 8.5 mV is kept. The next table gives the figures of the
run, the mean and sigma being worked out from the two values that signoff
reports.

| temp (C) | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|----------|-----------|------------|---------------------|---------------------|
| -40      | -0.313    | 1.047      | -3.453              | 2.828               |
| 27       | -0.309    | 1.033      | -3.409              | 2.791               |
| 85       | -0.298    | 1.020      | -3.358              | 2.762               |

The samples at 27 C lie between -2.914 and 2.914 mV. The sigma is 13 %
below that of section 6 and the mean 0.25 mV lower, about one and one and
a half standard errors of a draw of 40 samples (11 % on the sigma, 0.16 mV
on the mean), since signoff draws its own seeds. Mismatch runs at tt only, as signoff
draws samples at the typical corner; section 6 shows the sigma changing by
less than 4 % over the corners.

### 11.4 Gain against gm and the output resistance

`tests/ota_gain_hand.tcl`, run by `tests/run.sh` in `make test`, runs the
bench at tt, 1 nA and gain 0.03, at 27 C and 85 C, and compares A1 with gm
of the input device MP1 times the output resistance at G. The resistance
is worked out from the small-signal values that the bench prints: each
cascode gives (gds_c + gds_b + gm_c + gmb_c)/(gds_c gds_b), MP4 over MP2
upward and MN4 over MN2 downward, and the drain junctions of MP4 and MN4
(their gjd) are added in parallel, since the channel's gds leaves them
out. The check fails beyond 10 %. That leaves room for the terms left out
(the load mirror's own error and the tail's conductance, 0.25 % together
at 27 C), and fails a factor of 2, a missing body-effect term (about 25 %)
or, at 85 C, the missing junctions (about 33 %). The next table gives the run of
`taskset -c 4,5 tclsh tests/ota_gain_hand.tcl` at commit 343eb15.

| temp (C) | R up (Ohm) | R down (Ohm) | junctions (S) | A1 (dB) | gm R (dB) | miss |
|----------|------------|--------------|---------------|---------|-----------|------|
| 27       | 1.430e14   | 1.083e12     | 5.58e-15      | 90.281  | 90.260    | +0.25 % |
| 85       | 1.326e14   | 7.219e11     | 6.76e-13      | 81.787  | 81.780    | +0.08 % |

The n side sets the output resistance, because MN2 has about 0.1 V across
it. At 85 C the drain junction of MP4, reverse-biased from G to VDD, adds
about half as much conductance as the two cascodes together, and A1 falls
by 3.4 dB more than the cascodes alone would give. The same arithmetic on
the logs of the run of section 11.2 gives the junctions 20 to 53 % of the
conductance at G at every 85 C point and under 1 % at -40 and 27 C, and
puts gm times the resistance within 4.3 % of A1 at all 36 points (the
largest miss at ff, 85 C, 1 nA, gain 0.03). This is the 85 C loss of
section 4.
