# Common-centroid pair and NWell guard ring

`common_centroid_pair` draws two equal hv MOS devices, A and B, in a 2-D
common-centroid arrangement with dummies on every side. It is the OTA's
input pair and load, so its offset enters the mirror's trim budget volt for
volt (design review B1). The guard ring now comes in two kinds, the p+
substrate ring for sg13_hv_nmos and an n+ ring in NWell for sg13_hv_pmos.

Runs named below:

| run | command | commit | result |
|---|---|---|---|
| R1 | `taskset -c 2,3 signoff run signoff/prims.toml -v` (signoff 1.6c) | 50edd2c | `SIGNOFF PASS prims: 5 passed` |
| R2 | `taskset -c 2,3 signoff sim signoff/prims.toml pair_offset --corner tt --samples 200` | 4f154a8 | design time, not a sign-off |
| R3 | `taskset -c 2,3 make layout netlist`, then `taskset -c 2,3 signoff run signoff/prims.toml -v` | f6f0269 | `SIGNOFF PASS prims: 5 passed`, figures equal to R1's |
| R4 | `make clean`, `taskset -c 4-7 make layout netlist`, then `taskset -c 4-7 signoff run signoff/prims.toml -v` (signoff 1.6c) | 4a9fb2f | `SIGNOFF PASS prims: 5 passed`, with the rows of section 9 |
| R5 | `taskset -c 4-7 signoff sim signoff/prims.toml pair_offset --corner tt --samples 200` | 4a9fb2f | design time, not a sign-off |

S1 is a scratch run (not a project run): ngspice 45 by hand on R2's
extracted netlists, described where it is used.

## 1. NWell guard ring

`guard_ring NAME IW IH ?WIDTH? ?NET? ?KIND?` and `draw_ring` take a kind,
`p` (the default, unchanged) or `n`. The n ring is drawn in Magic's `hvnsd`
with `hvnsc` contacts and Metal1 over it, and an NWell that covers the
inner box and the ring and reaches past the ring's outer edge by NW.e1.
Any other kind is refused, as is a width below one contact row.

The NWell rules used are listed in the table below, with the values of the
kit's KLayout deck.

| rule | meaning | value (um) | where it is met |
|---|---|---|---|
| NW.e1 | NWell enclosure of an NWell tie in N+Activ inside ThickGateOx | 0.62 | ring to the NWell's outer edge |
| NW.c1 | NWell enclosure of P+Activ inside ThickGateOx | 0.62 | p devices without a ring: NWell over the rows |
| NW.d1, NW.f1 | NWell space to outside N+Activ or substrate ties | 0.62 | nothing of the kind lies in the cell; a user must keep it outside |

The p ring draws exactly as before: after the change `make layout netlist`
gave `.mag` files for ring_12x6, the three idm cells and mirror_core equal
to those of the parent commit 945a64f (timestamps aside), and the same
netlists.

## 2. The cell

The pair reuses the rows of `interdigitated_mirror`, which now draw either
device type. A unit is two fingers around a drain (S-g-D-g-S), so every unit
boundary and both row ends are the common source S. Each device row holds
the same number of A and B units, ordered ABBA ABBA ... with the next row
swapped, and ends in a dummy unit on both sides. One row of dummy units lies
below and one above the device rows. Dummies have both diffusions on S and
the gate on the bulk, which turns them off, so no dummy touches a drain.
Each row carries its own bulk tie strip.

The parameters and options are given in the following table.

| parameter | meaning | default |
|---|---|---|
| mos | `n` (sg13_hv_nmos) or `p` (sg13_hv_pmos) | |
| w, l | finger width and length (um) | |
| fingers | fingers a device, even | |
| rows | device rows | |
| -ga -da -gb -db | gate and drain nets of A and B | GA DA GB DB |
| -s | common source | S |
| -b | bulk, ties, ring and dummy gates | VSS (n), VDD (p) |
| -ring | guard ring width, 0 for none; p+ for n, n+ NWell for p | 0 |

The ports are, in order, the bulk, S, GA, DA, GB, DB (each net once). The
plan refuses an odd finger count, units that do not split evenly over the
rows, and any split that leaves the two centroids apart, which it computes
in x and y from the finger rows. Two fingers a device is refused for that
reason. Examples of accepted plans are shown below.

| fingers, rows | unit rows, bottom first |
|---|---|
| 4, 1 | DDDDDD / DABBAD / DDDDDD |
| 4, 2 | DDDD / DABD / DBAD / DDDD |
| 8, 2 | DDDDDD / DABBAD / DBAABD / DDDDDD |

`common_centroid_pair_spice` writes one device line for A, one for B (total
width, `ng` fingers) and one for all dummies, from the same plan.

## 3. Instances

The instances in `blocks/prims_list.tcl` are listed in the next table.
Areas are signoff's `CELL.area_um2` of R1, bounding boxes from the GDS.

| cell | device | finger W/L (um) | fingers a device | rows | device area (um2) | ring | cell (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| ccp_n100_ring | nmos | 5/5 | 4 | 2 | 100 | p+ 0.5 um, VSS | 52.54 x 43.29 | 2274.5 |
| ccp_p100_nring | pmos | 5/5 | 4 | 2 | 100 | n+ NWell 0.5 um, VDD | 53.24 x 43.64 | 2323.4 |
| ccp_n4 | nmos | 1/1 | 4 | 1 | 4 | none | 23.87 x 17.11 | 408.4 |
| ccp_p4 | pmos | 1/1 | 4 | 1 | 4 | none, own NWell | 24.22 x 18.08 | 437.9 |

All four are DRC clean (KLayout deck) and match their netlists in LVS in
R1. The small instance has 4 fingers of 1/1 um rather than 2 fingers of
2/1 um because two fingers a device cannot form a common centroid with
two-finger units.

## 4. Offset testbench

`benches/pair_offset.sp` runs ccp_n100_ring and ccp_p100_nring as
differential pairs, each on an ideal 2 nA tail. That is the OTA's planned
first-stage tail (about 2 nA for gm_a = 24 nS, architecture 3.3), and it
puts each 20/5 um device at 1 nA, deep in weak inversion, where the offset
is the threshold mismatch almost alone. The operating point is set as
follows:

| | n pair | p pair |
|---|---|---|
| GA | 1.2 V | 2.1 V |
| drains (ideal, through 0 V meters) | 2.2 V | 1.1 V |
| bulk | 0 V | VDD = 3.3 V |
| S at tt 27 C (R1) | 0.663 V | 2.779 V |

A behavioural source drives B's gate around A's fixed gate with the gain
kloop = 1e12 V/A on I_A - I_B, limited by tanh to +-0.5 V. Without the limit
the p pair settled in a second operating point with B's gate 18 V up and
its gate current standing in for I_B. At the operating point the currents
are equal, and `vos_n_mv` and `vos_p_mv` = 1000 (V(GB) - V(GA)), signed,
come from one operating point. Two more points inject an imbalance of
+-2 % of the device current into the loop; the change of V(GB) gives each
device's gm at a virtual-ground source, and from it `gm_over_i_*` and
`n_slope_*` = 1/(UT gm/I) and `nut_*_mv`.

## 5. Rows

The rows in `signoff/prims.toml` are listed in the table below. The
nominal row is split into one for each pair, so that each figure is judged
by itself and no worst-of-two needs to be picked.

| row | figure | statistic | limit | where |
|---|---|---|---|---|
| pair_offset_nominal_n | abs_vos_n_mv | every run | max 0.1 mV | tt, ss, ff; no mismatch |
| pair_offset_nominal_p | abs_vos_p_mv | every run | max 0.1 mV | tt, ss, ff; no mismatch |
| pair_offset_mismatch_n | vos_n_mv | 3sigma of 40 | -4.08 to +4.08 mV | tt 27 C, seeds 1 to 40 |
| pair_offset_mismatch_p | vos_p_mv | 3sigma of 40 | -2.63 to +2.63 mV | tt 27 C, seeds 1 to 40 |

## 6. Derivation of the limits

**Nominal.** The pair is a common centroid, the drains are held at equal
voltages and the extraction is device for device symmetric, so the devices
give no systematic offset. The smallest faults the row must catch are:

- one finger of four lost or on a wrong net, nUT ln(4/3) = 7.2 mV at
  ff/-40 C (nUT = 25.07 mV, R1), more elsewhere;
- a dummy diffusion on a drain: 5 to 13 pA at 85 C (design review O2)
  against 1 nA a device gives 0.5 to 1.3 %, so 0.2 to 0.5 mV at ss/85 C
  (nUT = 39.6 mV).

A bound of 0.1 mV lies below both, and far above the floor that R1 shows
(below 1e-6 mV). In current it is 0.3 % of the device current.

**Mismatch.** The kit's hv MOS mismatch library draws, for each device
(finger) of the extracted netlist, delvto = agauss(0, delvto_mm/sqrt(W L))
and factuo = agauss(1, factuo_mm/sqrt(W L)), W L in um2. The values are
listed in the next table.

| | sg13g2_hv_nmos | sg13g2_hv_pmos |
|---|---|---|
| delvto_mm | 7 mV um | 4.5 mV um |
| factuo_mm | 0.005 um | 0.004 um |
| W L a device (4 fingers of 5/5 um) | 100 um2 | 100 um2 |
| sigma_VT a device | 0.700 mV | 0.450 mV |
| sigma_beta a device | 0.050 % | 0.040 % |
| nUT at tt 27 C (R1) | 32.92 mV | 36.93 mV |

In weak inversion the input offset of the pair is
Vos = dVT + nUT dbeta/beta, so

sigma(Vos) = sqrt(2) sqrt(sigma_VT^2 + (nUT sigma_beta)^2),

which gives **0.990 mV** for the n pair and **0.637 mV** for the p pair (the
beta terms are 0.016 mV and 0.015 mV). The 3 nm of dw and dl that the kit
also draws add 0.03 % each to a device's current (about 0.01 mV) and are
left out.

Signoff holds mean - 3 s and mean + 3 s within [min, max], with mean and s
from 40 samples. Their standard errors are sigma/sqrt(40) and, for 3 s,
3 sigma/sqrt(2 x 39), so mean + 3 s has a standard error of
sigma sqrt(1/40 + 9/78) = 0.375 sigma. The limit is three of these above
3 sigma: X = (3 + 3 x 0.375) sigma = **4.124 sigma**, that is **4.08 mV**
(n) and **2.63 mV** (p). A pair of a quarter of the area has twice the sigma
and its 3 s of 6 sigma fails the row; so does a pair whose sigma is about
38 % above the kit's. In the trim budget (architecture 3.4: sigma_tot of
2 mV or less, M1/M2 at 0.5 mV) the n pair's 0.99 mV leaves about 1.66 mV
for the OTA's load, referred to its input.

## 7. Figures

The nominal figures of R1, by corner, are given in the following table.

| corner | process, temp | vos_n (mV) | vos_p (mV) | n_slope n | n_slope p | nUT n (mV) | nUT p (mV) |
|---|---|---|---|---|---|---|---|
| tt | tt, 27 C | 4.53e-11 | 2.26e-11 | 1.2727 | 1.4278 | 32.92 | 36.93 |
| ss | ss, 85 C | 4.53e-11 | 2.26e-11 | 1.2838 | 1.4400 | 39.62 | 44.44 |
| ff | ff, -40 C | 4.53e-11 | 6.91e-07 | 1.2476 | 1.3961 | 25.07 | 28.05 |

pair_offset_nominal_n and _p are met with a worst of 6.9e-07 mV against
0.1 mV. At ss/85 C each p device's meter reads 1.0137 nA of its 1 nA: about
14 pA of drain junction leakage into the NWell, equal on both sides.

The mismatch figures at tt 27 C are shown in the next table, with the hand
calculation of section 6.

| | n pair | p pair |
|---|---|---|
| hand sigma(Vos) | 0.990 mV | 0.637 mV |
| R1, 40 samples: mean, sigma | -0.103 mV, 0.973 mV | -0.092 mV, 0.550 mV |
| R1: mean -/+ 3 sigma (the row) | -3.021 to +2.815 mV | -1.741 to +1.558 mV |
| R1: limit | +-4.08 mV, met | +-2.63 mV, met |
| R2, 200 samples: mean, sigma | -0.013 mV, 0.925 mV | -0.065 mV, 0.647 mV |
| R2 sigma / hand | 0.934 | 1.016 |

The 200-sample sigmas lie within 1.3 and 0.3 of their standard errors (5 %)
of the hand figures, well inside a factor of 2. Sigmas and means are over
the samples' run logs (sigma with N - 1); signoff's own line gives the
same 3 s bounds.

The other figures are compared with second simulations by
`tests/pair_offset_hand.tcl` (run by `tests/run.sh`), which runs the bench at
tt 27 C without mismatch and then ngspice on the same extracted netlist:

- Sign and scale of vos: a source of +5 mV, then -5 mV, in series with B's
  gate inside each pair (B then needs that much more, like a higher VT)
  must move vos_n_mv and vos_p_mv by the same amount and sign within 1 %.
  By hand (S1) the +5 mV case printed +4.9998 mV for both pairs.
- gm/I: each pair's A with S held at the bench's V(S) by an ideal source,
  GA stepped by +-1 mV, gm/I = ln(I+/I-)/2 mV, must agree with the bench
  within 2 %: 30.45 and 27.13 1/V against 30.38 and 27.08 1/V. n_slope and
  nut_mv must equal 1/(UT gm/I) and n UT.

The script failed, as it must, on a copy of the bench with the p pair's
vos sign turned, with gm/I doubled, and with n_slope_n not printed.

## 8. Sign-off

R1 ended `SIGNOFF PASS prims: 5 passed; not applicable: lef, rebuilt,
goals, faults`, with drc, lvs and pex passed on all seven listed cells and
all seven spec items met. R3, on the commit that narrows the pending list,
ended the same way with the same figures.

`r1:primitive:common_centroid_pair` and `r1:primitive:guard_ring` are
dropped from `signoff/pending`: the n+ ring is signed off inside
ccp_p100_nring.

## 9. The 4 um2 pairs

### 9.1 Testbench

`benches/pair_offset.sp` also holds ccp_n4 and ccp_p4, each as a
differential pair on its own ideal 2 nA tail, with its own drain meters
and nulling loop. Gate and drain bias, loop gain, limit and injected
imbalance are shared with the large pairs, so one run measures all four
pairs. The large pairs' printed names are unchanged. The small pairs print
the same figures with the suffix 4: `vos_n4_mv`, `vos_p4_mv`, their
magnitudes `abs_vos_n4_mv` and `abs_vos_p4_mv`, `ia_n4` to `ib_p4`,
`vs_n4`, `vs_p4`, `gm_over_i_n4`, `gm_over_i_p4`, `n_slope_n4`,
`n_slope_p4`, `nut_n4_mv` and `nut_p4_mv`.

A 4/1 um device has the W/L of a 20/5 um device, so at 1 nA it also lies
deep in weak inversion. Its slope factor differs slightly (table of
section 9.4).

### 9.2 Rows

The rows on the small pairs in `signoff/prims.toml` are listed in the
following table.

| row | figure | statistic | limit | where |
|---|---|---|---|---|
| pair_offset_nominal_n4 | abs_vos_n4_mv | every run | max 0.002 mV | tt, ss, ff; no mismatch |
| pair_offset_nominal_p4 | abs_vos_p4_mv | every run | max 0.002 mV | tt, ss, ff; no mismatch |
| pair_offset_mismatch_n4 | vos_n4_mv | 3sigma of 40 | -20.42 to +20.42 mV | tt 27 C, seeds 1 to 40 |
| pair_offset_mismatch_p4 | vos_p4_mv | 3sigma of 40 | -13.13 to +13.13 mV | tt 27 C, seeds 1 to 40 |

### 9.3 Derivation of the limits

**Nominal.** As for the large pairs, the layout and the extraction are
symmetric finger for finger, and R4 shows a floor below 3e-10 mV. The
smallest faults that the row must catch are the following:

- one finger of four lost or on a wrong net: nUT ln(4/3), at least 7.06 mV
  (n pair, ff/-40 C, nUT = 24.55 mV);
- a dummy diffusion on a drain at ss/85 C. In R4 each small device's meter
  reads 0.295 pA (n) and 3.26 pA (p) above its 1 nA, the leakage of its two
  drain diffusions of 0.2 um2 each. A dummy diffusion of 0.2 or 0.4 um2
  adds 0.15 to 0.30 pA (n) or 1.6 to 3.3 pA (p), that is 0.0057 to 0.0115 mV
  (n, nUT = 38.96 mV) and 0.073 to 0.146 mV (p, nUT = 44.89 mV).

The large pairs' bound of 0.1 mV would miss the second fault, because a
1 um diffusion leaks about a fifth of a 5 um one. The bound is therefore
**0.002 mV**, a factor of 2.9 below the smallest dummy fault (n pair) and
seven decades above the floor. In current it is 0.006 % of the device
current.

**Mismatch.** The kit draws delvto and factuo for each extracted finger,
which here is 1 x 1 um, so a device of four fingers has
delvto_mm/sqrt(4 um2) and factuo_mm/sqrt(4 um2), the Pelgrom figures of a
4 um2 device. The values are listed in the next table, with nUT of the
bench at tt 27 C (R4).

| | ccp_n4 | ccp_p4 |
|---|---|---|
| W L a device (4 fingers of 1/1 um) | 4 um2 | 4 um2 |
| sigma_VT a device | 3.500 mV | 2.250 mV |
| sigma_beta a device | 0.250 % | 0.200 % |
| nUT at tt 27 C (R4) | 32.07 mV | 36.95 mV |
| sigma(Vos) = sqrt(2) sqrt(sigma_VT^2 + (nUT sigma_beta)^2) | **4.951 mV** | **3.184 mV** |

The sampling margin is that of section 6, X = 4.124 sigma, which gives
**20.42 mV** (n) and **13.13 mV** (p). Pelgrom's law predicts a sigma
sqrt(100/4) = 5 times that of the 100 um2 pairs (0.990 and 0.637 mV). The
kit's 3 nm of dw and dl are left out again. On 1 um fingers they move a
finger's current by 0.35 % and 0.10 % (n) and by 0.24 % and 0.60 % (p), a
scratch operating point of one finger with W or L 3 nm larger. Together
with the beta term this is 0.10 mV (n) and 0.14 mV (p) on sigma_VT a device,
which changes sigma(Vos) by less than 0.2 %.

### 9.4 Figures

The nominal figures of R4, by corner, are given in the following table.

| corner | process, temp | vos_n4 (mV) | vos_p4 (mV) | n_slope n4 | n_slope p4 | nUT n4 (mV) | nUT p4 (mV) |
|---|---|---|---|---|---|---|---|
| tt | tt, 27 C | 4.53e-11 | 2.26e-11 | 1.2399 | 1.4286 | 32.07 | 36.95 |
| ss | ss, 85 C | 4.53e-11 | 1.36e-10 | 1.2623 | 1.4546 | 38.96 | 44.89 |
| ff | ff, -40 C | 4.53e-11 | 2.05e-10 | 1.2218 | 1.3964 | 24.55 | 28.06 |

pair_offset_nominal_n4 and _p4 are met with a worst of 2.05e-10 mV
against 0.002 mV. The sources sit at 0.651 V (n) and 2.761 V (p) at tt.

The mismatch figures at tt 27 C are shown in the next table. Means and
sigmas are over the samples' run logs (sigma with N - 1).

| | ccp_n4 | ccp_p4 |
|---|---|---|
| hand sigma(Vos) | 4.951 mV | 3.184 mV |
| R4, 40 samples: mean, sigma | -0.981 mV, 5.158 mV | +0.525 mV, 3.290 mV |
| R4: mean -/+ 3 sigma (the row) | -16.454 to +14.492 mV | -9.345 to +10.395 mV |
| R4: limit | +-20.42 mV, met | +-13.13 mV, met |
| R5, 200 samples: mean, sigma | -0.419 mV, 5.394 mV | +0.006 mV, 3.618 mV |
| R5 sigma / hand | 1.089 | 1.136 |

The ratio of the small to the large pairs' sigma is given in the following
table, against the 5 that Pelgrom's law predicts.

| | n pairs | p pairs |
|---|---|---|
| R4, 40 samples | 5.158/0.973 = 5.30 | 3.290/0.550 = 5.98 |
| R5, 200 samples | 5.394/0.925 = 5.83 | 3.618/0.647 = 5.59 |
| hand | 4.951/0.990 = 5.00 | 3.184/0.637 = 5.00 |

The small pairs lie 9 % and 14 % above the hand value in R5, which is
1.8 and 2.7 times the 5 % standard error of a 200-sample sigma. A scratch
run (S2, not a project run: ngspice 45 by hand, 1200 lone 1/1 um fingers
of each type at the bench's bias, in one mismatch operating point with
seed 11) gave a gate-referred sigma a finger of 6.86 mV (n) and 4.71 mV (p)
against 7.00 and 4.51 mV by hand (2 % standard error). A second draw of
400 fingers with seed 7 gave 7.44 and 4.64 mV. The kit's draw of a single
finger therefore agrees with the hand value within a few percent, and most
of the excess in R5 is sampling spread. The p pair may carry a few percent
more than the hand value. The 40 samples of the row stay within the
limit with 4 mV (n) and 2.7 mV (p) to spare.

### 9.5 Hand checks

`tests/pair_offset_hand.tcl` now runs the bench with its 40 samples and
covers all four pairs:

- planted +5 and -5 mV on B's gate move every pair's vos by the same
  amount and sign within 1 %;
- planted 0.0021 mV and -0.0019 mV put abs_vos_n4_mv and abs_vos_p4_mv
  just past and just inside the 0.002 mV bound;
- gm/I at a fixed source agrees with the bench within 2 % (n4: 31.12
  against 31.18 1/V, p4: 27.10 against 27.06 1/V, the script's output on
  4a9fb2f);
- the sigma of each pair's 40 samples lies within 0.6 to 1.5 times the
  Pelgrom value above, and the small over the large pair's sigma within
  3 to 7.5.

The script failed, as it must, on scratch copies of the bench with the
sign of vos_p4_mv turned, with gm_over_i_n4 doubled, and with nut_p4_mv not
printed.

## 10. Not checked here

- Mismatch only at tt 27 C. The offset is mostly dVT, so temperature moves
  it little; no row holds it at -40 C or 85 C.
- Only the 2 nA tail. At a larger tail the devices leave weak inversion
  and the beta term grows; at 1 nA a device it is below 0.1 % of the
  variance.
- The nominal rows of ccp_n4 and ccp_p4 do not see a dummy diffusion on
  an n drain at tt or ff, where the leakage is far below the 0.6 to 1.2 pA
  that ss/85 C gives (section 9.3).
- The pair's area is about 23 times its devices' area: the two dummy rows
  and the end units are full-height 5/5 um fingers (24 dummy fingers).
- Leakage mismatch between the drains is not modelled by the kit, so the
  85 C offset from unequal junction leakage is not seen by any row.
