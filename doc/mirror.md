# mirror

`mirror` is the whole trimmable current mirror as one xschem cell
(`xschem/mirror.sch` with its symbol). It holds `mirror_core`,
`mirror_ota` with SO brought out, the input clamp, the two copies of IBIAS
that carry the trim ladder's current, the 64-unit ladder and the 6-bit tap
selector. It holds no ideal element. SO and S are separate ports, and every
bench joins them. The cell is netlisted by
`bash xschem/netlist.sh mirror build/netlist` (also by `make netlist`).

## 1. Ports

The ports are listed in the symbol's order in the following table.

| port  | direction | function |
|-------|-----------|----------|
| VDD   | supply    | 3.3 V |
| VSS   | supply    | ground |
| IN    | inout     | input current, diode M1, clamp source, OTA + input. The margin rows hold with 1 pF at IN, the specification's sensor capacitance. More capacitance lowers the margin at 1 nA, and a sensor of a few picofarads misses 45 degrees at gain 0.1. |
| OUT   | inout     | output current, drain of M2. The rows hold with OUT held at 1.2 V. M2 has no cascode, so A rises with V(OUT), and with OUT below S the current reverses. |
| VC    | input     | reference for IN, OTA - input, keeper gate, clamp gate |
| VG2C  | input     | centre of the trim ladder (tap 32), n cascode gates |
| IBIAS | input     | bias current, 1 uA, taken in once by the OTA's diode MB0 |
| SO    | inout     | drain of Mo |
| S     | inout     | common source of M1, M2 and MK |
| T0 to T5 | input  | trim code, 3.3 V logic, T0 least significant |

## 2. Circuit

`mirror_core` takes M2's gate (net VG2) from the selector's output. The OTA
has IN on its non-inverting input and VC on its inverting input, and its
node G stays inside the cell. The ladder's T32 is VG2C, its taps L0 to L63
(with VG2C as tap 32) go to the selector's TAP0 to TAP63, and its current
I_L enters at L64 and leaves at L0.

IBIAS enters only the OTA's diode MB0 (sg13_hv_nmos 2/4 um, m = 20). The
ladder current is made by two copies of the same device, so that each is
1:1 with IBIAS. The devices outside the sub-circuits are listed in the
following table.

| device | type | W/L (um), m | drain, gate, source, bulk | role |
|--------|------|-------------|---------------------------|------|
| MCL    | p    | 1/1, 1      | G, VC, IN, VDD            | input clamp into G |
| MLN    | n    | 2/4, 20     | NN, IBIAS, VSS, VSS       | ladder sink, copy of MB0 |
| MLNC   | n    | 10/2, 1     | L0, VG2C, NN, VSS         | cascode of MLN |
| MLM    | n    | 2/4, 20     | NM, IBIAS, VSS, VSS       | feed of the p diode, copy of MB0 |
| MLMC   | n    | 10/2, 1     | PC, VG2C, NM, VSS         | cascode of MLM |
| MLD    | p    | 2/10, 20    | PL, PL, VDD, VDD          | p diode |
| MLDC   | p    | 10/2, 1     | PC, PC, PL, VDD           | p cascode bias, diode |
| MLP    | p    | 2/10, 20    | PP, PL, VDD, VDD          | ladder source, copy of MLD |
| MLPC   | p    | 10/2, 1     | L64, PC, PP, VDD          | cascode of MLP |

Without the cascodes the first schematic put 43.8 nA (4.4 % of I_L) into
VG2C at tt, 27 C, because every copy stood at another drain voltage than
its diode (MLM at 2.53 V against MB0 at 0.56 V, MLP at 2.09 V of VSD
against MLD at 0.77 V). The n cascodes have their gates on VG2C, so the
drains of MLN and MLM sit near 0.46 V, close to MB0's 0.56 V. The p
cascodes are self-biased through the diode MLDC, so MLP's drain follows
MLD's (2.5368 V against 2.5369 V). The systematic current into VG2C is
then 52 pA (section 4).

## 3. Input clamp

MCL is off at V(IN) = VC (VSG = 0) and turns on when IN rises about one
threshold above VC, which is the case after a fast upward step of Iin or
at power-up, when the OTA cannot yet pull S down. Its bulk is on VDD, so
the source junction is reverse biased by VDD - VC. Its drain is on G, the
first stage's output, so the current that it takes from IN charges C_G
and raises Mo's gate at once, where the first stage alone slews G at
about 0.2 V/ms. At the operating point the clamp is off, and the small-
signal loop does not see it. Up to commit 721906b its drain was on VSS.
With the drain on G the time that Io stays below 99 % of its start after
a step at tt, 27 C and gain 0.1 fell from 0.36 ms to 0.11 ms (10 nA to
100 nA) and from 1.4 ms to 24 us (1 nA to 1 uA), and the margin stayed
(section 9.2).

The bench `benches/step.sp` steps Iin up in 1 ns from 10 nA to 100 nA
(case 1) and from 1 nA to 1 uA (case 2), with VG2C set for the gain at the
lower Iin. In case 3 it ramps VDD, T5 and IBIAS from 0 in 100 us, starting
from the operating point at VDD = 0 with 1 uA already flowing into IN. Its
rows step_vin_peak (3.3 V, the devices' rating) and step_io_dip (1 %) run
at gains 0.1 and 10 at the nine points. Gain 0.1 is the worst for both
figures, because Mo carries the least current when Iin steps up. The
worst figure of each case in run R4 (section 7) is given in the following
table.

| case | peak V(IN) | where | dip of Io | where |
|------|------------|-------|-----------|-------|
| 1, 10 nA to 100 nA | 2.356 V | ss, -40 C, gain 0.1 | 99.9999 %, missed | ss, -40 C, gain 0.1 |
| 2, 1 nA to 1 uA | 2.507 V | ss, -40 C, gain 0.1 | 3097 %, missed | ff, -40 C, gain 0.1 |
| 3, power-up | 1.669 V | ss, 85 C, gain 0.1 | not measured | |

Every peak stays at least 0.79 V below the rating. With the drain on VSS
(run R3, commit 8f6e24e) the peaks were 2.362 V, 2.509 V and 2.509 V at
the same corner, so the drain on G mainly lowers the power-up peak, where
the clamp's current brings Mo up before the first stage is biased.

The dip misses its limit at all 36 points, so an upward step does cut Io
off. Mo keeps about the current it carried before the step until G has
risen, the rest of Iin charges IN and S follows IN above OUT. In case 1 at
gain 10 Mo already carries 110 nA, so IN stays below 1.35 V, and Io still
falls by 74 to 76 %. A dip above 100 % is a current out of OUT. In case 2
it is a displacement current of up to 3.1 nA, about 10 ns long, at the
1 ns edge of Iin. The same deck run by hand at tt, 27 C with a slower edge
gave 1.3 nA for 10 ns and 0.17 nA for 1 us. Section 9 gives the dip
against the edge time and the limits of the architecture. Halving the
time step (`signoff sim signoff/mirror.toml step --schematic --corner
tt,ss --at temp=-40,27 --at case=1,2,3 --at gain=0.1 --at steps=5200` on
commit b7065c4) moved no figure by more than 2e-6 of its value.

Its leakage at V(IN) = VC counts against the linearity budget at gain 0.1
and Iin = 1 nA, where 1 % of the input is 10 pA. The bench
`benches/clamp_leak.sp` holds the clamp line taken from the mirror's
netlist with IN and VC at 1.2 V, its drain at 0 V and its bulk at 3.3 V.
In the mirror the drain sits on G, at 0.28 to 0.64 V, so the bench's
drain gives the clamp the largest VSD and bounds the leakage from above.
The next table gives the net current drawn from IN (ileak, negative when
the clamp feeds IN) and the drain current, from run R1 (section 7).

| corner | temp (C) | ileak (A) | drain (A) |
|--------|----------|-----------|-----------|
| tt     | -40      | 1.2e-15   | 1.2e-15   |
| tt     | 27       | 6.5e-16   | 2.0e-15   |
| tt     | 85       | -1.96e-13 | 2.80e-13  |
| ss     | -40      | 1.2e-15   | 1.2e-15   |
| ss     | 27       | 6.7e-16   | 2.0e-15   |
| ss     | 85       | -1.83e-13 | 2.63e-13  |
| ff     | -40      | 1.2e-15   | 1.7e-15   |
| ff     | 27       | 6.2e-16   | 7.9e-15   |
| ff     | 85       | -2.10e-13 | 3.48e-13  |

The worst is 0.21 pA at ff, 85 C, 48 times below 10 pA, so the clamp fits
the budget. At 85 C the source junction (bulk on VDD) feeds more into IN
than the channel takes, so the net current flows into IN. The 1.2 fA at
-40 C equals 1.2 V times 1e-15 S at every corner and is a conductance
floor of the run, not the device.

## 4. Operating point

The bench `benches/mirror_op.sp` (driver `benches/mirror_op.tcl`) runs the
mirror's netlist at VDD = 3.3 V, VC = VG2C = 1.2 V, IBIAS = 1 uA from an
ideal source, Iin = 10 nA into IN with 1 pF, OUT held at 1.2 V and SO
joined to S through a 0 V source that reads Mo's current. It solves the
operating point at codes 32, 0 and 63 in turn, with `alter` on the bit
sources.

The loop has false solutions with G far outside the first stage's swing,
so the deck sets `.nodeset` V(IN) = 1.2 V, V(S) = 0.7 V and V(G) = 0.5 V
for the first point. Every point is then checked, not trusted. A point
fails when V(IN) - VC exceeds 5 mV, V(G) leaves 0.25 V to 1.5 V (the first
stage's range in the OTA study's swing runs), or V(S) leaves 0 to VC.
Every op starts from the node sets, and none is warm-started from another
code. The deck keeps ngspice's default tolerances and gmin. A tighter set
(reltol 1e-6, abstol 1e-16, vntol 1e-9) failed under mismatch: with gmin
1e-15 S the op at code 0 of seed 9 did not converge, with gmin 1e-12 S
seed 6 ended at code 63 in a false solution with IN 0.72 V below VC, and
seed 12 did so at code 32. The checks refused each of them. Node sets on
the 62 nodes of the selector's tree, `rshunt` of 1e14 and 1e15 Ohm, and a
DC sweep that walked the code from 32 as a warm start did not cure it, and
`rshunt` of 1e12 Ohm did but moved the net VG2C current by 0.3 nA. With
the default tolerances the three seeds converge at all codes, and at tt,
27 C A moved by 1e-6 and V(IN) - VC by 23 nV against the tight set.

The figures at tt, 27 C are listed in the following table (run R1).

| figure | value |
|--------|-------|
| V(IN) - VC, code 32 | 4.2 uV |
| V(S), V(G), code 32 | 0.6924 V, 0.5163 V |
| A = Io/Iin, code 32 | 0.99987 |
| A(0)/A(32), sizing package | 0.67382, 0.67215 (+0.25 %) |
| A(63)/A(32), sizing package | 1.46628, 1.46941 (-0.21 %) |
| ladder step | 0.39797 mV |
| net current into VG2C | 52 pA |
| quiescent current, VDD plus IBIAS | 3.065 uA |

The quiescent current is split into branches as listed in the following
table. The branch currents are the drain currents of the devices named.

| branch | current |
|--------|---------|
| IBIAS (source) | 1.000 uA |
| OTA divider and tail (MB2, MT, MB3) | 60.1 nA |
| p diode MLD | 994.6 nA |
| ladder source MLP | 994.6 nA |
| keeper MK | 15.5 nA |
| rest (selector inverters, clamp, junctions) | below 0.1 nA |

The sum worked out by hand, 1 uA + 56 nA + 2 x 1 uA + 1.55 x 10 nA =
3.072 uA, is 0.2 % above the simulated 3.065 uA. The ladder sink MLN
carries 994.55 nA, and the step equals `sizing::trim::lsb` at that current
within 1 %.

The package's gain step uses the slope factor of `sizing::n`. The same
bench at five further points (the driver's procs called from a one-off
script, not committed, on the benches of commit 925b2d6) gave these misses of A(0)/A(32) and A(63)/A(32) against the
package: ss, -40 C +1.6 % and -1.5 %, ff, -40 C +0.6 % and -0.5 %, tt,
85 C -0.2 % and +0.2 %, ss, 85 C +0.04 % and -0.01 %, ff, 85 C -0.4 % and
+0.4 %. G stayed between 0.393 V (ff, 85 C, code 0) and 0.641 V (ss,
-40 C, code 63), and every check held.

### 4.1 Quiescent current against the branch sum

The `iq` bench's first point (unity gain, Iin = 1 nA, the first entry of
`iq_all`) is compared with the sum of the branch currents drawn from VDD.
The branch sum given above for the `mirror_op` bench is taken to 1 nA,
with the keeper's ratio from the characterisation. The check is `tests/iq_hand.tcl` (part of
`make test`), and its run is
`taskset -c 6,7 tclsh tests/iq_hand.tcl` on commit 3e0eef4, which runs
`signoff sim signoff/mirror.toml iq --schematic --corner tt --at temp=27`
once (7.3 s). Each term of the sum is listed in the following table.

| branch | hand | origin |
|--------|------|--------|
| IBIAS into MB0 | 1000 nA | the bench's source, fed from VDD |
| OTA divider MB1 through MB2, tail MT, cascode bias MB3 | 56 nA | MB1 is 1/20 of MB0, MT and MB3 are 2/25 and 1/25 of MB2 |
| MLM through the p diode MLD, MLP through the ladder | 2000 nA | each 1:1 with MB0 |
| keeper MK | 1.53 nA | K = 1.534 (`sizing::kdd` at V(S) = VC - VGS of M1) times Iin |
| selector inverters, clamp | 0 | leakage only |
| sum | 3057.5 nA | |
| simulated, `iq_all` at 1 nA | 3050.9 nA | |

The miss is -6.6 nA against a limit of 14 nA, which is half the OTA's
share. A halved or doubled OTA share (-28 nA or +56 nA) or a missing
1 uA branch therefore fails. The miss is mostly the shortfall of the two
ladder copies (994.6 nA each at 10 nA in the table above), less the OTA's
excess. At 1 nA the keeper is too small to show, so the script also
compares the rise from 1 nA to 1 uA (the second entry less the first,
1531.4 nA) with the keeper's current at 1 uA (K = 1.582) less that at
1 nA, 1580.2 nA. The miss is -3.1 % against a limit of 10 %.

### 4.2 Loop gain, crossover and IN pole against the loop arithmetic

The `loop` bench is compared at tt, 27 C, Iin = 1 nA and gain 0.1 with
the loop of the architecture (section 3.3), evaluated with the operating
point's conductances and capacitances. This is the lowest gain of the
1 nA margin row, where the IN pole lies closest to the crossover (2.4
times above it), so both are read clean and the pole matters. The check
is `tests/mirror_loop_hand.tcl` (part of `make test`), and its run is
`taskset -c 6,7 tclsh tests/mirror_loop_hand.tcl` on commit 3e0eef4,
which runs `signoff sim signoff/mirror.toml loop --schematic --corner tt
--at temp=27 --at iin=1e-9 --at gain=0.1 --at hand=1` once (5.5 s).

Besides the margin the bench prints `f135_hz`, where the phase has
fallen 45 degrees past the first stage's 90. It reads the IN pole where
that pole is the second one. At 1 uA it reads about 60 kHz, which is
another pole (not identified here), since the closed form puts the IN
pole near 2 MHz there. With `hand=1` the bench
also prints the operating point of M1, M2, MK, the dummy, Mo, the input
pair, the cascodes at G, the clamp and C_G. The rows run without it,
because the device names hold on the schematic only. The values that
enter the arithmetic are listed in the following table.

| quantity | value | origin |
|----------|-------|--------|
| A, K | 0.0999, 1.557 | currents of M2 and MK over M1's |
| gm1, slope factor of M1 | 31.0 nS, 1.252 | M1 |
| gm_o, slope factor of Mo | 74.9 nS, 1.372 | Mo |
| C_IN | 1.615 pF | the bench's 1 pF, M1's gate, IN-S overlap and drain junction (0.49 pF), the pair's gate (0.13 pF), the clamp |
| C_S | 0.552 pF | source junctions of M1, M2 and MK, gate-source capacitance of M2 and MK, the dummy, Mo's drain |
| gm_a/C_G | 3039 rad/s | gm of MP1 (30.5 nS) over 10.00 pF of cap_cmim and 0.03 pF of the devices at G |
| A1 | 32363 (90.2 dB) | gm_a over the output conductance of the two cascodes at G |

The figures of the bench and of the arithmetic are compared in the
following table.

| figure | simulated | hand | miss | limit |
|--------|-----------|------|------|-------|
| T0 | 47198 (93.48 dB) | 46811 | +0.83 % | 10 % |
| crossover fu | 661.13 Hz | 658.69 Hz | +0.37 % | 10 % |
| f135 | 1612.0 Hz | 1655.8 Hz | -2.65 % | 10 % |
| phase margin | 68.91 deg | 69.11 deg | -0.21 deg | 5 deg |

A factor of 2 in gm_a/C_G moves fu by +79 or -48 % and the margin by
-14 or +10 degrees, and a factor of 2 in C_IN moves f135 by +78 or -46 %.
A swapped sign of the gms1 s C_IN term moves the IN pole by a factor of
about 4, and a loop of the wrong sign voids the bench, whose phase then
does not start near 0. The misses left are below 3 %. The arithmetic
leaves out the first stage's inner poles, which probably account for
most of the miss of f135 (not isolated).

The closed forms of the architecture's section 3.3, with the ratio
(1 + A + K)/(A + K) = 1.604, give a crossover asymptote of 775.6 Hz and
an IN pole of 1906 Hz. With Mo's own gm the ratio is 1.446 and the
asymptote 699.7 Hz. The closed form lies 11 % above it, because it takes
Mo's slope factor as M1's, while Mo's source sits at VSS, so it errs on
the safe side. The IN pole with C_S left out is 1919 Hz by hand, and
C_S lowers the -135 degree point to 1656 Hz.

Each check runs at its one point only. `tests/lib_mirror_hand.test`
feeds the two scripts run logs with each figure just inside its limit,
which must pass, and just past it in both directions, which must fail.
A missing log and a figure that is missing, printed twice, garbled or
not finite must fail as well.

## 5. Mismatch of the ladder currents

The net current into VG2C is I(MLP) - I(MLN). MB0 is common to both
paths, so its mismatch cancels, and the net current carries the
mismatch of MLM, MLP, MLD and MLN. With the kit's Pelgrom coefficients
(7 mV um for sg13_hv_nmos, 4.5 mV um for sg13_hv_pmos) and gm/I from the
operating point (21.2 /V for MLN, 11.9 /V for MLP), each n copy contributes
1.17 % and each p device 0.27 %, so the hand sigma is
sqrt(2 x 1.17^2 + 2 x 0.27^2) = 1.70 % of I_L, or 17.0 nA. Run R2 gave
16.9 nA over 40 seeds with a mean of 3.4 nA, and every seed converged
at all three codes.

The source that drives VG2C must therefore take up to about 51 nA (3
sigma) in either direction. Through a source resistance R, VG2C moves by
51 nA times R, 0.13 LSB at 1 kOhm. The trim search corrects an offset of
VG2C like any other. The two halves of the ladder also carry currents that
differ by that mismatch, so the steps above tap 32 differ from those
below by 1.7 % (1 sigma), about 0.5 LSB at the end taps. The codes stay
monotonic.

## 6. Rows of the specification on the schematic

The cell is listed in `signoff/mirror.toml` with no layout yet, so each
locked row runs on the schematic at tt, ss and ff, each at -40, 27 and
85 C, and stays on the pending list until the layout exists. The figures
below come from run R6 (section 7), in which every run of every row gave
a value. The following table gives each locked row.

| row | limit | points | worst | where | state |
|---|---|---|---|---|---|
| linearity_low (gain 0.1) | 1 % | 9 | 0.364 % | ff, 85 C | met |
| linearity_unity (gain 1) | 1 % | 9 | 0.0329 % | ff, 85 C | met |
| linearity_high (gain 10) | 1 % | 9 | 0.610 % | ss, -40 C | met |
| tuning_span | 0.5 V | 9 | 0.270 V | ss, 85 C | met |
| input_clamp | 10 mV | 9 | 0.037 mV | ff, 85 C | met |
| phase_margin_1n | 45 deg | 27 | 66.4 deg | ff, 85 C, gain 0.1 | met |
| phase_margin_1u | 45 deg | 27 | 89.5 deg | ff, 85 C, gain 0.1 | met |
| phase_margin_tuning_ends | 45 deg | 18 | 86.1 deg | ff, 85 C, gain 0.03 | met |
| trim_corners | 2 % | 9 | 0.0331 % | ff, 85 C | met |
| trim_mismatch | 2 % | 3 x 40 samples | 0.795 % | tt, -40 C, sample 17 | met |
| trim_search_exact | 1 | 3 x 40 samples | 1 in every sample | | met |
| quiescent | 10 uA | 9 | 4.79 uA | ff, -40 C | met |
| settling (stretch) | 10 us | 9 | 2762 us | ss, 85 C | missed |
| phase_margin_wide (stretch) | 45 deg | 18 | 29.2 deg | ff, 27 C, 100 pA | missed |
| linearity_unity_wide (stretch) | 1 % | 9 | 0.258 % | ff, 85 C | met |
| tuning_six_decades (stretch) | 1 V | 9 | 0.546 V | ss, 85 C | met |

The trim rows are described in section 10. Settling is slew-limited by the
first stage's few-nA tail, as planned. The margin at 100 pA is that of a
loop whose pole at IN falls ten times lower than at 1 nA.

The project's own rows are listed in the next table. They are stretch rows
while their cell has no layout, because every row of a cell without one
fails, and they are binding from the layout on. The rows of `mirror_ota`
are described in *mirror_ota: first design study*, section 11.

| row | cell | limit | points | worst | where | state |
|---|---|---|---|---|---|---|
| phase_margin_100p_low | mirror | 45 deg | 9 | 23.1 deg | ff, 85 C | missed |
| step_vin_peak | mirror | 3.3 V | 54 | 2.507 V | ss, -40 C, 1 nA to 1 uA, gain 0.1 | met |
| step_io_dip | mirror | 1 % | 36 | 3097 % | ff, -40 C, 1 nA to 1 uA, gain 0.1 | missed |
| ota_gain | mirror_ota | 70 dB | 36 | 76.58 dB | ff, 85 C, 1 nA, gain 0.03 | met |
| ota_offset | mirror_ota | -8.5 to 8.5 mV | 3 x 40 samples | -3.31 and 3.56 mV | tt, -40 C | met |

The dip misses at every point, so an upward step with a 1 ns edge cuts Io
off (section 3). The miss is kept open under `r1:mirror:schematic` in the
pending list. The best case is 74.2 % (ff, -40 C, 10 nA to 100 nA, gain
10).

The row phase_margin_100p_low prints the loop's margin at 100 pA and gain
0.1, where it is least: 23.1 to 27.4 degrees over the nine points, against
29.2 degrees at gain 1 in the locked stretch row. It is a stretch row, as
the plan's current-adaptive first stage is to raise it.

Every figure of run R6 that run R4 also made is the same to the digits
given here. Between the two runs the trim bench, the fault entries and
the new stretch row were added, and the other benches did not change.

Moving the clamp's drain from VSS to G (run R3 against R4) changed no
locked row by more than 0.0013 % of linearity or 10 uV of the clamp row,
and the settling time fell from 3027 to 2762 us at its worst point.

Until commit a0ee5e6 the mirror's fixture ran at reltol 1e-6, abstol
1e-16 and vntol 1e-9. There ngspice's Newton iteration stalled at some
points of lin, tune, iq and the wide linearity row, the op fallback
failed, and nine runs were void (signoff run at 1b1b447). At reltol 1e-5,
abstol 1e-15 and vntol 1e-8 every run converges. Where both sets ran, the
worst figures agree to three digits (0.363 % and 0.610 % for linearity at
gains 0.1 and 10), and linearity at tt, 27 C, gain 0.1 moved from
0.06179 % to 0.06185 %. The six-decade tuning bench, which stayed in the
op fallback for minutes at tt, -40 C before, now runs in seconds.

## 7. Runs and tests

The runs behind the figures are listed in the following table. They ran
with ngspice-45 and xschem 3.4.7, one thread an ngspice run.

| run | command | commit |
|-----|---------|--------|
| R1 | `taskset -c 0,1 tclsh tests/lib_mirror_top.test` | afc4b2a |
| R2 | `taskset -c 0,1 tclsh benches/mirror_op.tcl mismatch tt 27 40` | afc4b2a |
| R3 | `taskset -c 0-5 signoff run signoff/mirror.toml -j 6` (421 s on 6 cores) | 8f6e24e |
| R4 | `taskset -c 2-7 signoff run signoff/mirror.toml -j 6` (443 s on 6 cores) | ee6a8d6 |
| R5 | `taskset -c 0-3 signoff sim signoff/mirror.toml trim --schematic` | c0b063d |
| R6 | `taskset -c 0-3,6,7 signoff run signoff/mirror.toml -j 6` (spec 778 s, faults 91 s, on 6 cores) | 28ed847 |

`tests/lib_mirror_top.test` (37 tests, about 6 s) netlists the mirror into
build/mirror_top and checks its ports, its instances and their nodes, the
copies against MB0 and MLD, and that every device line is a kit device.
It refuses a missing netlist, one without `.subckt mirror` or `.ends`, one
without the clamp, an unknown corner, a garbled seed and a broken
instance. It checks the judge with figures just past each limit in both
directions, the worst leakage in both orders, and then runs the operating
point at tt, 27 C and the clamp at the nine points.

The other tests of the mirror's benches, all part of `make test`, are
listed in the following table.

| test | what it runs |
|------|--------------|
| `tests/lib_mirror_benches.test` | lin, tune, tune6, clamp and iq on a behavioural stand-in of the mirror, each check just inside and past its limit |
| `tests/lib_mirror_dyn.test` | loop, step and settle on the stand-in, with the step's peak and dip against hand values |
| `tests/lib_loop_probe.test` | the Tian probe's reading on test loops of two and three poles and one without a crossing |
| `tests/lib_mirror_hand.test` | the judges of the two hand checks below, with figures just past each limit and missing or garbled logs |
| `tests/iq_hand.tcl` | the iq bench at tt, 27 C against the branch sum (section 4.1) |
| `tests/mirror_loop_hand.tcl` | the loop bench at tt, 27 C, 1 nA, gain 0.1 against the loop arithmetic (section 4.2) |
| `tests/lib_ota_ol.test`, `tests/ota_gain_hand.tcl` | the ota_ol bench's checks, and its A1 against gm times the output resistance |
| `tests/lib_step_study.test` | the netlist edits, waveform reading and dip of the step study (section 9) |
| `tests/lib_trim_search.test` | the trim search on made-up tables of A against the code (section 10.1) |
| `tests/lib_trim_bench.test` | the trim bench's parts and whole runs on a behavioural stand-in, each check just inside and past its limit |
| `tests/trim_step_hand.tcl` | the trim bench's gain step at tt, 27 C against exp(LSB / n UT) (section 10.3) |

## 8. Not checked here

- The operating point bench runs only at Iin = 10 nA and gain near 1.
- The op converges by its node sets and the default tolerances only.
  A point that lands on a false solution is refused, not retried. (The
  trim bench of section 10 starts every code from the code-32 solution's
  node voltages as node sets.)
- The p cascode bias PC sits at 1.47 V at tt, 27 C, and L64 must stay
  below about PC plus a threshold. The tune and tune6 benches move VG2C
  by up to 0.27 V and the rows hold, but the bias was not checked at the
  ends of the trim range.
- The loop and settle benches search their operating point at ngspice's
  default tolerances (abstol 1 pA), which is about 1 % of Io at 100 pA.
  The step bench found a 0.9 % disagreement of op and transient at such a
  current with those tolerances. The loop run of run R4 at ff, 27 C,
  100 pA, gain 1 (the worst point of phase_margin_wide), run by hand with
  the fixture's tolerances added, read 29.237 degrees against 29.246 and
  a crossover of 359.2 Hz against 359.3 Hz. The settle bench was not
  checked for it.
- During the searches of lin, tune, iq, clamp and loop, the rppd model
  warns that a terminal exceeds its vmax of 9.9e9 V. These are Newton
  iterates of the op fallback, not the solution, which the benches check.
- The extraction of `mirror_core` that signoff makes in run R3 (Magic,
  for the core's own row and for the point of `ota_ol`) puts S's whole drawn
  diffusion, 376.5 um2 in Magic's node record, on the source of one dummy
  and also 2 um2 on each device terminal on S, 656.5 um2 in all. IN, OUT
  and VDD carry 80 um2 each against 73.5, 60.7 and 57.6 um2 drawn. The
  junctions are overstated, which lowers the margin and errs on the safe
  side. The whole mirror has not been extracted yet.

## 9. Io on upward steps

The `step` rows of section 3 show Io cut off for about 0.36 ms (case 1)
and 1.4 ms (case 2) after a 1 ns step of Iin at tt, 27 C and gain 0.1.
Mo keeps its current until the first stage has slewed G, so the extra
input current charges IN, S follows IN, and M2 loses its gate drive. This
section measures the dip against the edge time and tries changes of the
circuit on scratch netlists. Its runs were made on the mirror of commit
721906b, whose clamp drained to VSS ("as drawn" below). Change (a) of
section 9.2 has been in the schematic since commit ee6a8d6 (section 3).

The study driver `study/step_study.tcl` composes the `step`, `loop` and
`lin` benches with the kit's models and a netlist built from
`build/netlist/mirror.spice` with its edits applied. It writes Io, V(IN),
V(S) and V(G) of the transient and reads from them the dip and the time
that Io stays below 99 % of its start. Its tests are
`tests/lib_step_study.test` (part of `make test`). All runs below used
ngspice-45 on the driver of commit d4340d6 (a few early runs on drafts of
it that differ only in the list of variants), one core each, in the form
`taskset -c 6 tclsh study/step_study.tcl edges VARIANT CORNER TEMP CASE GAIN`,
`... step VARIANT CORNER TEMP CASE GAIN TRISE [tdel=.. tstop=..]`,
`... loop VARIANT CORNER TEMP IIN GAIN g` and
`... lin VARIANT CORNER TEMP GAIN`. The driver's dip equals the bench's
`io_dip_pct` at every run, and for the design as drawn it equals the
figure of `signoff sim signoff/mirror.toml step --schematic --corner tt
--at temp=27 --at case=1 --at gain=0.1 --at trise=1n` (99.98582 %).

### 9.1 Dip against the edge time

Case 1 (10 nA to 100 nA) at gain 0.1 was run at tt, 27 C and at ss,
-40 C, the worst point of case 1 in section 3, with
`edges base tt 27 1 0.1` and `edges base ss -40 1 0.1` (edges of 30 ms
and longer with the list `3e-2,1e-1,3e-1` as the sixth argument, and a run
that ends 10 ms after the edge). The results are listed in the following
table.

| edge time | dip, tt 27 C | below 99 %, tt 27 C | dip, ss -40 C | below 99 %, ss -40 C |
|-----------|--------------|---------------------|---------------|----------------------|
| 1 ns      | 99.986 %     | 0.363 ms            | 99.999 %      | 0.326 ms             |
| 1 us      | 99.987 %     | 0.363 ms            | 99.999 %      | 0.326 ms             |
| 10 us     | 99.986 %     | 0.366 ms            | 99.999 %      | 0.328 ms             |
| 100 us    | 99.991 %     | 0.377 ms            | 100.002 %     | 0.339 ms             |
| 1 ms      | 37.33 %      | 0.312 ms            | 28.83 %       | 0.271 ms             |
| 10 ms     | 3.320 %      | 0.224 ms            | 2.567 %       | 0.179 ms             |
| 30 ms     | 1.099 %      | 0.079 ms            | 0.858 %       | 0                    |
| 100 ms    | 0.335 %      | 0                   | 0.270 %       | 0                    |
| 300 ms    | 0.118 %      | 0                   | 0.102 %       | 0                    |

Every edge up to 10 ms dips past 1 %, so the slowest of the six asked
for (1 ns to 10 ms) that still misses is 10 ms. From 10 ms on, the dip
falls as 1/trise (dip times trise is 0.033 % s at tt and 0.026 % s at ss),
which puts the 1 % edge at about 33 ms at tt, 27 C and 26 ms at ss,
-40 C.

Up to 100 us the edge is faster than G can follow. The pair of the first
stage gets 2 nA of MT's 4 nA (MB6's bias branch takes the rest), so G
slews at 2 nA / 10 pF = 0.2 V/ms, and the run reads 0.19 to 0.20 V/ms.
For Io to recover, Mo must carry I1 + I2 + IK = 116.6 nA instead of
26.6 nA, so G must rise by n_o UT ln(116.6/26.6) = 52 mV, which takes
0.26 ms. The run reads 0.36 ms and a rise of 73 mV of G. The rest was not
traced.

From 10 ms on, the loop is linear. With the caps at IN and S left out,
Mo follows (1 + A + K) Iin with a first-order lag of tau = 1/wc, where
wc = (gm_a/C_G) ((1 + A + K)/(A + K)) (n1/n_o) = 3039 x 1.604 x 0.912
= 4447 rad/s (section 4.2 values, tau = 0.225 ms). Io falls while Mo
lags I1 by more than I2 + IK = (A + K) Iin. For a ramp of rate r, the lag
in excess of that peaks at 0.47 tau after the start of the ramp at
0.218 r tau, so the dip is 0.218 x 90 nA x tau / (trise x 16.57 nA)
= 0.027 % s / trise. This puts the 1 % edge at 27 ms. The simulation
gives 0.033 % s at tt, 27 C, 20 % above the hand figure. The hand figure
leaves out the IN pole.

### 9.2 Changes tried

Three changes were tried, each on a scratch netlist, and change (c) was
refined in three steps. They are listed in the following table with the
driver's variant names.

| variant | change |
|---------|--------|
| (a) `boost` | clamp MCL's drain moved from VSS to G, so that the current the clamp takes from IN slews G |
| (b) `ff20p` | 20 pF of cap_cmim (115.4/115.4 um) from IN to G |
| (c) `cg_in` | bottom plate of C_G moved from VSS to IN, so that G follows IN through the existing 10 pF |
| `cg_in_mo` | (c), and Mo widened from 4/4 um to 40/4 um (ng = 4) so that it stays in weak inversion up to 1 uA |
| `cg_in_mo_vg2` | the above, and 2 pF of cap_cmim (36.5/36.5 um) from VG2 to VSS |
| `cg_in_mo_vg2_t1` | the above, and MT 3/10 um with m = 1, which leaves the pair about 1 nA instead of 2 nA |

The dip at tt, 27 C, gain 0.1 and a 1 ns edge, and the margin at
Iin = 1 nA and gain 0.1, are listed in the following table. The loop is
broken at the first stage's output (MP4 and MN4 drain into a new
net GO, and the probe joins GO to G), because with a capacitor between G
and IN not every loop passes through SO. For the drawn design the margin
read there equals the bench's at SO to 0.001 degrees.

| variant | case 1 dip | below 99 % | case 2 dip | below 99 % | PM ff 85 C | PM ss 85 C | fu ff 85 C |
|---------|------------|------------|------------|------------|------------|------------|------------|
| as drawn | 99.986 % | 0.363 ms | 2830 % | 1.42 ms | 66.40 deg | 69.89 deg | 610 Hz |
| (a) boost | 99.987 % | 0.108 ms | 2830 % | 0.024 ms | 66.40 deg (2) | 69.89 deg (2) | 610 Hz |
| (b) ff20p | 39.75 % (1) | 0.257 ms | 542 % | 2.05 ms | 46.06 deg | 47.04 deg | 130 Hz |
| (c) cg_in | 25.77 % | 0.37 us | 2818 % | 0.355 ms | 42.78 deg | 44.61 deg | 356 Hz |
| cg_in_mo | 24.82 % | 0.32 us | 2700 % | 0.041 ms | 42.60 deg | 44.20 deg | 347 Hz |
| cg_in_mo_vg2 | 6.18 % | 0.38 us | 671 % | 0.041 ms | 42.60 deg | 44.20 deg | 347 Hz |
| cg_in_mo_vg2_t1 | 6.18 % (1) | 0.38 us | 671 % | 0.088 ms | 68.76 deg | 69.42 deg | 134 Hz |

(1) Run with tdel=12e-3 and tstop=32e-3 (ff20p) or tstop=40e-3 (the last
variant), because the slower loop has not settled from the VG2C ramp by
6 ms, and the bench refuses the step there.
(2) Read at SO, where the clamp's drain forms no second loop in the small
signal.

Change (a) leaves the margin as it is and shortens the cut-off by 3.4
times (case 1) and 58 times (case 2). It does not change the depth,
because the clamp conducts only when IN is about a threshold above VC,
long after S has risen. Change (b) lets G follow IN by 20/30 of its rise,
a little less than case 1 needs, and slows the integrator, which now
charges 30 pF. Change (c) moves G with IN at once. S then rises by only
1 mV in case 1 (0.94 mV with all three refinements) and Io stays below
99 % for less than 0.4 us instead of 0.36 ms.

With the cap between G and IN the loop has a zero in the right half
plane. Broken at the first stage's output, the return ratio is
T = gm_a (beta gm_o - s C)/(s C (s C_IN + g_IN + beta gm_o)), with
beta = 1/(1 + A + K) = 0.376 and g_IN = gm1 (A + K)/(1 + A + K) = 19.3 nS,
because the first stage's own output current reaches IN through C. The
zero lies at beta gm_o/C = 2816 rad/s (448 Hz) at 1 nA and the crossover
at gm_a/(g_IN + beta gm_o) = 0.64 of it, which costs about 33 degrees.
The margin of (c) misses 45 degrees at ff and ss, 85 C (and reads 44.9
degrees at tt, 27 C). Halving the pair's current halves that ratio. By
hand that gives 143 Hz and 71 degrees at tt, 27 C, and the run gives
138 Hz and 70.3 degrees. For (c)
alone the hand figures (287 Hz, 54 degrees) miss the run (373 Hz, 44.9
degrees) by 23 % and 9 degrees. The hand form leaves out C_S and the
first stage's inner poles.

The last variant at further points is listed in the following table.
Its steps ran at tt, 27 C with tdel=12e-3 tstop=40e-3.

| figure | as drawn | cg_in_mo_vg2_t1 |
|--------|----------|-----------------|
| dip, case 1, gain 10 | 75.45 %, 0.165 ms below | 0.734 %, met |
| dip, case 2, gain 10 | 99.999 %, 1.16 ms below | 25.67 %, 0.21 us below |
| PM, 1 nA, gain 1 and 10, ff 85 C | | 70.37 and 73.03 deg |
| PM, 1 uA, gain 0.1, ff 85 C | | 89.49 deg |
| PM, 10 nA, gain 0.03 and 30, ff 85 C | | 87.36 and 87.92 deg |
| PM, 1 nA, gain 0.1, ss -40 C | | 72.15 deg |
| PM, 100 pA, gain 1, ff 85 C | 29.41 deg | -67.0 deg |
| PM, 100 pA, gain 1, tt 27 C | 30.86 deg | -71.6 deg |
| linearity, gain 0.1, ff 85 C | 0.363 % | 0.437 % |
| linearity, gain 0.1, ss -40 C | 0.048 % | 0.053 % |

Without the halved pair (`cg_in_mo_vg2`) the linearity was 0.456 % and
0.049 % at the same points. The capacitors do not act at DC, so the cost
comes from the wider Mo, which runs G about 85 mV lower (0.505 V to
0.419 V at 10 nA, tt, 27 C). G was not checked against the first stage's
range at ff, 85 C, where it is lowest. The quiescent current falls by the 1 nA taken from MT. The VG2 capacitor
and C_G's new bottom plate add no current. At 100 pA the right-half-plane
zero (proportional to gm_o, hence to Iin) falls below the first stage's
fixed gm_a, and the margin becomes negative. The drawn design has 29.4
degrees there, already a miss of the stretch row phase_margin_wide, and
the variant makes that much worse. Whether the loop then oscillates in
a transient was not run.

### 9.3 Limits of the architecture at a 1 ns edge

Two parts make up the dip at a fast edge.

- Channel current. Io stays within 1 % only if Mo follows I1 within 1 %
  of I2 + IK, which is 0.17 nA of a 90 nA step in case 1 and 17 pA of a
  999 nA step in case 2 (gain 0.1). IN slews at delta Iin/C_IN, 56 V/ms
  in case 1, and S moves by about 0.3 of IN while Mo is fixed, so S
  reaches 0.26 mV (1 % of M2's current) within about 20 ns. Raising G by
  the 52 mV needed in that time takes about 25 uA into C_G, against a
  first stage of 2 nA. Only a capacitive path from IN to G can move G that
  fast, and that path puts the zero above into the loop.
- Displacement current. Io of 0.1 nA (case 2, gain 0.1) allows 1 pA out of
  OUT. In run `cg_in` case 1 at 1 ns after the edge, Io was 0.257 nA below
  M2's drain current while V(VG2) rose at 1970 V/s and V(S) at 9320 V/s,
  as if about 0.13 pF joined VG2 to OUT. The 2 pF on VG2 brings the dip
  down by 4 times (with Mo widened, case 1 from 24.8 % to 6.2 % and case
  2 from 2700 % to 671 %). To carry less than 1 pA in case 2, S and VG2
  would have to move about 1000 times slower at the edge, which a
  capacitor at S cannot give without lowering the S pole by the same
  factor.

So, with the tried changes, 1 % at a 1 ns edge is reached only in case 1
at gain 10 (run at tt, 27 C only). Case 1 at gain 0.1 reaches 6.2 %, and case 2 stays far above
its limit because of the displacement current at OUT. The analysis above
gives no change within this architecture that would meet case 2 at gain
0.1.

### 9.4 Assessment

The row step_io_dip cannot be met as written by this architecture at a
1 ns edge. The design as drawn at 721906b meets 1 % for edges slower than
about 33 ms (case 1, gain 0.1). The limit stays, so the row misses on the
schematic and will fail once the layout makes it binding. The miss is
kept open in the pending list under `r1:mirror:schematic`.

Change (a) adds no current, leaves the small-signal loop as it is and
shortens the cut-off 3 to 58 times, so it was taken into the schematic.
The clamp's leakage (at most 0.35 pA of drain current at ff, 85 C,
section 3) then flows into G, which the first stage balances with about
0.35 pA / 30 nS = 12 uV at its input. Change (c) with its three
refinements cuts the time Io spends below 99 % from 0.36 ms to 0.4 us
(case 1) and from 1.4 ms to 0.09 ms (case 2), and meets the row in case 1
at gain 10, at a cost of 0.07 % of linearity at ff, 85 C. Its
right-half-plane zero gives a negative margin at 100 pA, so it was not
taken. It would need the 100 pA margin handled first, for example by
scaling the first stage's current with Iin. None of the variants was run
over the full grid of corners, under mismatch, or in the tuning, offset
and trim rows in the study. Change (a), now in the schematic, runs in
every row of run R4 (section 6).

## 10. Trim

The trim sets M2's gate to one of the 64 ladder taps, VG2C + (k - 32)
LSB, and so moves the gain by about 1.2 % a code (section 10.3). The
bench `trim` finds the code that brings A = Io/Iin nearest 1 at Iin =
10 nA with VG2C = VC, as the specification's head asks, and measures the
error left there.

### 10.1 Bench

`benches/trim.tcl` is a command bench of `signoff/mirror.toml`. For each
corner and sample it runs ngspice twice on the deck `benches/trim.sp`,
which holds the signoff header and netlist and the mirror's common fixture
(`benches/mirror_fixture.inc`). In its copy of the fixture the bench puts
the six code bits of the cell line on sources that `alter` can set. The
other benches keep them tied to VSS and VDD, because with the sources in
their decks tune6 at tt, -40 C no longer converged (it ran 16 minutes
without an answer, against 20 s with the bits tied).

1. The first ngspice finds the operating point at code 32 from the
   fixture's node sets on IN and S, with ngspice's gmin stepping, and
   writes every node voltage.
2. The second ngspice loads these voltages as node sets on every node but
   the device-internal ones, the nodes that a source holds and the tap
   selector's six inverter outputs, which swap between 0 and VDD with the
   code. Tcl drives it through a pipe. Each code is a fresh operating
   point from these node sets, first all 64 codes (the exhaustive sweep),
   then the codes that the trim search of `sizing/trim_search.tcl` asks
   for. The search and the sweep therefore see one sample in one process.

Every point is checked as in the other benches (IN within 10 mV of VC,
S between 0 V and V(IN), Io positive, Iin 10 nA), and an ngspice error
fails the run. The bench prints the figures listed in the following
table.

| figure | meaning |
|---|---|
| err_pct | 100 \|A - 1\| at the search's code (rows trim_corners, trim_mismatch) |
| agree | 1 where the search's code is the sweep's least-error code (row trim_search_exact) |
| code, saturated | the search's code, and 1 where every code lies on one side of 1 |
| best_code, best_err_pct | the sweep's least-error code and its error |
| a_code0, a_code63 | A at the ends of the range |
| trials | codes that the search simulated |
| fallbacks | operating points that needed gmin or source stepping |
| sweep_s, search_s, run_s | seconds of the sweep, of the search and of the whole run |

The search brackets the crossing of A = 1 by successive approximation on
the sign of A - 1, starting from codes 0 and 63, and keeps the better of
the two bracketing codes. It simulates 8 codes. Its tests are
`tests/lib_trim_search.test` (43 cases, among them the table of the
second plan review, on which "the better of the last two trials" would
pick code 33 where 32 is best).

### 10.2 Convergence of the code sweep

The plan's first form of the sweep was one `.dc` over a code source whose
bits behavioural sources decoded. On the schematic it took 30 to 118 s
(second plan review, R1). Two causes were found, both in the bench.

The bits were decoded by `floor()` from a node that itself rounded the
code. Newton can leave that node a hair below a whole number, and then
the decoded bit 0 becomes 2 x VDD at even codes. At code 2 the sweep
gave A = -3.09 at tt, 27 C, a false operating point and not a slow one.
`benches/trim_select.sp` held the same decoding and now takes every bit
from the swept source plus half a code.

With the bits right, the warm-started sweep still fell into dynamic gmin
stepping at 62 to 64 of the 64 codes (31.9 s at tt, 27 C and 38.7 s at
ss, -40 C, the same scratch decks), because a change of code that lowers any bit is not solved by
Newton from the previous point. The following was measured on the
schematic at tt, 27 C, with scratch decks built from the signoff deck of
the iq bench at 096ac6d (not committed), one ngspice-45 run each.

- Every raising of bits converged in about 2 Newton iterations. Lowering
  any bit fell into gmin stepping, with one exception (code 32 to 0).
- A change of only 0.1 V on the gates of the 32 conducting switches of
  the selector's first level was enough, while 0.05 V converged in 2
  iterations.
- The same change converged at once with the mirror's core or its first
  stage replaced by ideal parts, and when the mirror's loop was cut off
  from the selector altogether it still failed. A separate diode in the
  same deck, stepped from 1 nA to 1 uA, also threw the mirror into gmin
  stepping.
- ngspice's options (itl2 up to 500, abstol 1e-12, gmin 1e-12, rshunt,
  pivtol, pivrel, gminfactor, KLU) did not help, and KLU found the matrix
  singular at the noise node of a PSP device.

So the mirror's operating point, warm-started with every device-internal
node at its last value, does not survive the extra Newton iterations that
a change elsewhere needs. The kit's PSP model has no voltage limiting.
The deeper cause was not found. An operating point from node sets on the
circuit's nodes restarts the devices' internal nodes and converges in
about 18 iterations at every code, which is what the bench does. In the
run of section 10.3 no point needed gmin stepping (fallbacks = 0 in all
129 runs). Every point is an independent operating point, so a code's
gain is the same whichever order the codes are visited in, and the search
and the sweep agree exactly where they simulate the same code.

When mirror_ota was written with its devices split as drawn (*mirror_ota
layout*, section 6), the code-32 node sets no longer carried every code:
at tt 27 C, ss 27 C and ss 85 C two codes each failed through Newton,
gmin stepping, source stepping and ngspice's transient operating point,
which ran after them (`signoff sim signoff/mirror.toml trim --schematic
--samples 0` at 2365719 on 2026-12-25). At code 10 of tt 27 C the
transient operating point alone, with gmin and source stepping switched
off, converged in 0.87 s, where the whole sequence failed after 31 s. The
sweep therefore runs with `option gminsteps=0 srcsteps=0`, so that a code
that Newton misses goes straight to the transient operating point. Its
result is still checked as every point is, and each such code counts in
`fallbacks`. The same run then gave every point, with the same figures to
five digits as a scratch run that had retried such codes at reltol 1e-4.
The schematic went back to the study's device forms, under which Newton
solves every code as before.

The seconds of one run are listed in the following table (the standalone
runs of `tclsh benches/trim.tcl` on one core at c0b063d for tt, 27 C, and
three runs side by side for ss, -40 C).

| point | sweep of 64 codes | search | whole run |
|---|---|---|---|
| tt, 27 C | 6.0 s | 0.95 s | 8.2 s |
| ss, -40 C | 8.9 s | 1.3 s | 12.3 s |

The whole run includes the first operating point and the starts of
ngspice. In run R5 (section 10.3, four runs side by side) the runs took
7.2 to 14.1 s.

### 10.3 Results on the schematic

Run R5 is `taskset -c 0-3 signoff sim signoff/mirror.toml trim
--schematic` at c0b063d: the 9 nominal points and 40 mismatch samples at
tt and each temperature. Every run gave a value. The nominal points are
listed in the following table.

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.0130 % | 0.0131 % | 0.0066 % |
| ss | 0.0126 % | 0.0125 % | 0.0013 % |
| ff | 0.0137 % | 0.0141 % | 0.0331 % |

Every nominal point picks code 32, whose tap is VG2C itself. A(32) lies
within 0.034 % of 1, which shows that the mirror's own systematic error is
far below a step. A(0) and A(63) span 0.581 to 1.692 at ss, -40 C and
0.736 to 1.345 at ff, 85 C.

The samples are summarised in the following table.

| temperature | worst error | codes chosen | agree |
|---|---|---|---|
| -40 C | 0.795 % | 26 to 40 | 40 of 40 |
| 27 C | 0.626 % | 26 to 39 | 40 of 40 |
| 85 C | 0.518 % | 26 to 39 | 40 of 40 |

So trim_corners (2 %), trim_mismatch (2 %, every sample) and
trim_search_exact are met on the schematic. The codes stay at least 6
codes from either end of the range at every sample, and the worst error
stays below half a step, as the residue of a step of 1.2 to 1.6 % should.

`tests/trim_step_hand.tcl` compares the bench's step with the sizing
package at tt, 27 C: A(33)/A(32) is 1.2418 % a code against exp(LSB /
n UT) - 1 = 1.2492 %, and the mean step over the range is the same
(miss -0.59 %, limit 10 %).

### 10.4 Planted faults

Two faults of the plan are `[[fault]]` entries of `signoff/mirror.toml`.
signoff plants each patch of `tests/faults/` in a copy of the project,
rebuilds what it touches and runs the row it names. In run R6 each was
caught, as listed in the following table.

| fault | patch touches | fails | figure under the fault |
|---|---|---|---|
| M2 W halved | M2 in `xschem/mirror_core.sch` and `blocks/mirror_core.tcl` | trim_corners | 15.4 to 32.7 %, code 63 saturated at all 9 points |
| OTA compensation cap removed | C_G in `xschem/mirror_ota.sch` | phase_margin_1n | -34.1 to -3.3 degrees, all 27 points |
| same | same | phase_margin_tuning_ends | -19.3 to 24.6 degrees, all 18 points |

M2 W halved turns 10 of M2's 20 two-finger units into in-pattern dummies
(gate VSS, drain S), in the layout and the schematic alike, so LVS of
`mirror_core` still passes under it and the centroids stay put. A(32) is
then 0.49994 at tt, 27 C. Every code lies below unity gain, so the search
ends at code 63 with its saturated flag. The error there is given per
point in the following table (run R6).

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 18.14 % | 26.69 % | 31.13 % |
| ss | 15.42 % | 24.74 % | 29.55 % |
| ff | 20.85 % | 28.65 % | 32.73 % |

The least, 15.4 % at ss, -40 C, agrees with the margin of the sizing
package, whose least margin past the range is also at ss, -40 C. The
plan's second way, every finger of M2 at half width (200/1 um in 40
fingers of 5 um), was run once on the schematic of a scratch copy of
60c5f50 (`taskset -c 2-7 signoff sim signoff/mirror.toml trim --schematic
--samples 0`, not an entry). It also saturates at code 63 at all 9
points, with 11.98 % at ss, -40 C to 30.41 % at ff, 85 C, so it fails the
row as well, by less. Without C_G,
phase_margin_1u still holds (58.9 degrees or more, `signoff sim
signoff/mirror.toml loop --schematic` on a patched copy of 1ff1fd2), so
it has no entry.

