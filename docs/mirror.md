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
| IN    | inout     | input current, diode M1, clamp source, OTA + input |
| OUT   | inout     | output current, drain of M2 |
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
| MCL    | p    | 1/1, 1      | VSS, VC, IN, VDD          | input clamp |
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
the source junction is reverse biased by VDD - VC.

The bench `benches/step.sp` steps Iin up in 1 ns from 10 nA to 100 nA
(case 1) and from 1 nA to 1 uA (case 2), with VG2C set for the gain at the
lower Iin. In case 3 it ramps VDD, T5 and IBIAS from 0 in 100 us, starting
from the operating point at VDD = 0 with 1 uA already flowing into IN. Its
rows step_vin_peak (3.3 V, the devices' rating) and step_io_dip (1 %) ran
at gains 0.1 and 10 at the nine points with
`taskset -c 2,3 signoff sim signoff/mirror.toml step -j 2 --schematic` on
commit b7065c4 (54 runs of about 9 to 15 s each). Gain 0.1 is the worst
for both figures, because Mo carries the least current when Iin steps up.
The worst figure of each case is given in the following table.

| case | peak V(IN) | where | dip of Io | where |
|------|------------|-------|-----------|-------|
| 1, 10 nA to 100 nA | 2.3619 V | ss, -40 C, gain 0.1 | 99.999 %, missed | ss, -40 C, gain 0.1 |
| 2, 1 nA to 1 uA | 2.5087 V | ss, -40 C, gain 0.1 | 3097 %, missed | ff, -40 C, gain 0.1 |
| 3, power-up | 2.5090 V | ss, -40 C, either gain | not measured | |

Every peak stays at least 0.79 V below the rating. The dip misses its
limit at all 36 points, so an upward step does cut Io off. The first
stage's tail of a few nA slews G at about 0.2 V/ms, so Mo keeps about the
current it carried before the step. The rest of Iin charges IN into the
clamp and S follows IN above OUT. At tt, 27 C and gain 0.1, S rises to
1.5 V (case 1) and 1.7 V (case 2), M2 is left with about 0.1 pA, and Io
stays below 99 % of its start for 0.36 ms and 1.4 ms. At gain 10
in case 1 Mo already carries 110 nA, so IN stays below 1.35 V, and Io
still falls by 74 to 76 %. A dip above 100 % is a current out of OUT. In
case 2 it is a displacement current of up to 3.1 nA, about 10 ns long, at
the 1 ns edge of Iin. The same deck run by hand at tt, 27 C with a slower
edge gave 1.3 nA for 10 ns and 0.17 nA for 1 us. Halving the time step
(the same command with `--corner tt,ss --at temp=-40,27 --at case=1,2,3
--at gain=0.1 --at steps=5200`) moved no figure by more than 2e-6 of its
value.

Its leakage at V(IN) = VC counts against the linearity budget at gain 0.1
and Iin = 1 nA, where 1 % of the input is 10 pA. The bench
`benches/clamp_leak.sp` holds the clamp line taken from the mirror's
netlist with IN and VC at 1.2 V, its drain at 0 V and its bulk at 3.3 V.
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
below come from run R3 (section 7), in which every run of every row gave
a value. The following table gives each locked row.

| row | limit | points | worst | where | state |
|---|---|---|---|---|---|
| linearity_low (gain 0.1) | 1 % | 9 | 0.363 % | ff, 85 C | met |
| linearity_unity (gain 1) | 1 % | 9 | 0.0316 % | ff, 85 C | met |
| linearity_high (gain 10) | 1 % | 9 | 0.610 % | ss, -40 C | met |
| tuning_span | 0.5 V | 9 | 0.270 V | ss, 85 C | met |
| input_clamp | 10 mV | 9 | 0.046 mV | ff, 85 C | met |
| phase_margin_1n | 45 deg | 27 | 66.4 deg | ff, 85 C, gain 0.1 | met |
| phase_margin_1u | 45 deg | 27 | 89.5 deg | ff, 85 C, gain 0.1 | met |
| phase_margin_tuning_ends | 45 deg | 18 | 86.1 deg | ff, 85 C, gain 0.03 | met |
| quiescent | 10 uA | 9 | 4.79 uA | ff, -40 C | met |
| settling (stretch) | 10 us | 9 | 3027 us | ss, 85 C | missed |
| phase_margin_wide (stretch) | 45 deg | 18 | 29.2 deg | ff, 27 C, 100 pA | missed |
| linearity_unity_wide (stretch) | 1 % | 9 | 0.253 % | ff, 85 C | met |
| tuning_six_decades (stretch) | 1 V | 9 | 0.546 V | ss, 85 C | met |

The trim rows wait for the trim search. Settling is slew-limited by the
first stage's few-nA tail, as planned. The margin at 100 pA is that of a
loop whose pole at IN falls ten times lower than at 1 nA.

The project's own rows are listed in the next table. They are stretch rows
while their cell has no layout, because every row of a cell without one
fails, and they are binding from the layout on. The rows of `mirror_ota`
are described in *mirror_ota: first design study*, section 11.

| row | cell | limit | points | worst | where | state |
|---|---|---|---|---|---|---|
| step_vin_peak | mirror | 3.3 V | 54 | 2.509 V | ss, -40 C, power-up, gain 0.1 | met |
| step_io_dip | mirror | 1 % | 36 | 3097 % | ff, -40 C, 1 nA to 1 uA, gain 0.1 | missed |
| ota_gain | mirror_ota | 70 dB | 36 | 76.58 dB | ff, 85 C, 1 nA, gain 0.03 | met |
| ota_offset | mirror_ota | -8.5 to 8.5 mV | 3 x 40 samples | -3.31 and 3.56 mV | tt, -40 C | met |

The dip misses at every point, so an upward step with a 1 ns edge cuts Io
off (section 3). The miss is kept open under `r1:mirror:schematic` in the
pending list. The best case is 74.2 % (ff, -40 C, 10 nA to 100 nA, gain
10).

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

`tests/lib_mirror_top.test` (37 tests, about 6 s) netlists the mirror into
build/mirror_top and checks its ports, its instances and their nodes, the
copies against MB0 and MLD, and that every device line is a kit device.
It refuses a missing netlist, one without `.subckt mirror` or `.ends`, one
without the clamp, an unknown corner, a garbled seed and a broken
instance. It checks the judge with figures just past each limit in both
directions, the worst leakage in both orders, and then runs the operating
point at tt, 27 C and the clamp at the nine points.

## 8. Not checked here

- The operating point bench runs only at Iin = 10 nA and gain near 1.
- The op converges by its node sets and the default tolerances only.
  A warm start from the code-32 solution (all node voltages as node sets)
  was not tried, and a point that lands on a false solution is refused,
  not retried.
- The p cascode bias PC sits at 1.47 V at tt, 27 C, and L64 must stay
  below about PC plus a threshold. The tune and tune6 benches move VG2C
  by up to 0.27 V and the rows hold, but the bias was not checked at the
  ends of the trim range.
- The loop and settle benches search their operating point at ngspice's
  default tolerances (abstol 1 pA), which is about 1 % of Io at 100 pA.
  The step bench found a 0.9 % disagreement of op and transient at such a
  current with those tolerances; the two benches were not checked for it.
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
