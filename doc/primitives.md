# Layout-primitive library

The library draws the matched devices and passives of the mirror, its OTA
and the gm-C filter on the 3.3 V devices of IHP SG13G2. Each primitive is a
Tcl proc that draws a cell in Magic from parameters in microns, and a
second proc that writes the cell's SPICE subcircuit from the same
parameters. The subcircuit is the schematic that LVS matches the layout
against. Rule values come from one table, keyed by the rule names of
*SG13G2 Layout Rules*, with the values of the kit's KLayout DRC deck.

Runs named in this datasheet are listed in the following table. The
primitives' own datasheets (*Common-centroid pair and NWell guard ring*,
*MIM capacitor array cmim_array*, *rppd ladder rppd_ladder*) name their
design-time runs.

| run | command | commit | verdict |
|---|---|---|---|
| CI1 | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone with `../shared` beside it (2 cores) | e3d7d8d | 280 passed, 0 failed; prims `SIGNOFF PASS`, mirror `SIGNOFF OPEN` |
| CI2 | the same, after the rows on the second sizes | 932f5b4 | 304 passed, 0 failed; prims `SIGNOFF PASS`, mirror `SIGNOFF OPEN`; 237 s |
| CI3 | the same, after the `_u8` figures of the 8-unit ladder | c314d11 | 305 passed, 0 failed; prims `SIGNOFF PASS`, mirror `SIGNOFF OPEN`; 205 s; every figure equal to CI2's |
| R1 | `signoff run signoff/prims.toml -v` (signoff 1.6c) | f93a4d3 with the bench in the tree | `SIGNOFF PASS` (the pair rows, limit then 6.17 %) |
| R2 | `signoff sim signoff/prims.toml pair_ratio --corner tt --samples 300` | f93a4d3 with the bench in the tree | design time, not a sign-off |

## 1. Primitives

The primitives and the devices they draw are listed in the following
table.

| primitive | devices | arrangement |
|---|---|---|
| `guard_ring` | none (a tie) | closed p+ substrate ring, or n+ ring in NWell (`kind n`) |
| `interdigitated_mirror` | sg13_hv_nmos or sg13_hv_pmos | units of two fingers around a shared drain, from a pattern such as `DAABBBBAAD`, dummy units at both row ends |
| `common_centroid_pair` | sg13_hv_nmos or sg13_hv_pmos | two devices in ABBA/BAAB rows, dummy units on every side |
| `cmim_array` | cap_cmim | unit capacitors on a grid, a ring of dummy units, an assignment map |
| `rppd_ladder` | rppd | N units in series with every tap on metal, a dummy unit at each end |
| `switch_row` | sg13_hv_nmos, sg13_hv_pmos | a row of two-finger switch units around a shared node, two gate buses, an inverter with its PMOS in NWell, a tie strip |

The switch row is drawn by the trim DAC and is signed off inside it, and
its datasheet is *Trim DAC layout trim_dac* (section 5). Every primitive
takes its parameters in um, snaps them to the 5 nm grid and
refuses a value off the grid, below a rule or out of range before anything
is drawn. Ports are labelled on metal in the top cell. Dummies never share
a diffusion with a drain. A hot dummy beside a drain leaks 5 to 13 pA into
it at 85 C, which is a 5 to 13 % error on a 100 pA output (design review,
O2).

## 2. Build

`make layout` draws every cell of `blocks/prims_list.tcl` in Magic with the
kit's rc file, saves `build/mag/CELL.mag` and writes `build/gds/CELL.gds`,
and stops on any Magic DRC error. Magic writes rppd bodies without the
EXTBlock layer (111/0), so `blocks/extblock.py` (KLayout Python) then adds
EXTBlock over every rppd body of each GDS, as the kit's rppd PCell draws it
(*rppd ladder rppd_ladder*, section 3). `make netlist` writes
`build/netlist/CELL.spice` with the primitives' writers. `signoff run
signoff/prims.toml` reads both.

## 3. Instances

The cells of the library's sign-off are listed in the following table.
Areas are signoff's `CELL.area_um2` and wiring capacitances its
`CELL.wiring_fF`, both of run CI2 (CI1 gave the same). Every cell is clean
in the kit's DRC deck and matches its netlist in LVS in CI2.

| cell | primitive | parameters | area (um2) | wiring (fF) |
|---|---|---|---|---|
| idm_2x045 | interdigitated_mirror | 2/0.45 um fingers, `DAABBBBAAD` | 205.8 | 35.9 |
| idm_5x1_ring | interdigitated_mirror | 5/1 um, `DABBAD/DBAABD`, 0.5 um p+ ring | 672.6 | 78.2 |
| idm_3x2_ring | interdigitated_mirror | 3/2 um, three devices, 0.8 um p+ ring | 1126.2 | 155.1 |
| idm_p2x1_nring | interdigitated_mirror | pmos, 2/1 um, `DAABAAD`, 0.5 um n+ NWell ring on VDD | 352.7 | 39.0 |
| ccp_n100_ring | common_centroid_pair | nmos, 4 fingers of 5/5 um a device, 2 rows, 0.5 um p+ ring | 2274.5 | 173.6 |
| ccp_p100_nring | common_centroid_pair | pmos, as above, 0.5 um n+ NWell ring on VDD | 2323.4 | 173.6 |
| ccp_n4 | common_centroid_pair | nmos, 4 fingers of 1/1 um a device, 1 row | 408.4 | 46.3 |
| ccp_p4 | common_centroid_pair | pmos, as above, own NWell | 437.9 | 46.6 |
| cmim_10p | cmim_array | 8 x 8 units of 10 x 10 um, halves A and B in a checkerboard, 36 dummies | 20804.7 | 1151.2 |
| cmim_1to3 | cmim_array | 2 x 2 units of 4 x 4 um, A:B = 1:3, 12 dummies | 1209.9 | 100.5 |
| rpl_64_1x1285 | rppd_ladder | 64 units of 1.0/1.285 um (400 Ohm), the trim ladder | 686.9 | 58.2 |
| rpl_8_05x1 | rppd_ladder | 8 units of 0.5/1.0 um, the least rppd | 87.4 | 6.5 |

The row idm_p2x1_nring comes from run P1 (`taskset -c 0,1 signoff run
signoff/prims.toml --only drc,lvs,pex -v` on the content of commit 7bb161a,
2026-12-25), in which it was clean in the kit's DRC deck and matched its
netlist in LVS (3 devices, 6 ports). Every other cell gave the same area
and wiring capacitance in P1 as in CI2.

The ring alone (`ring_12x6`, a 0.5 um p+ ring around 12 x 6 um on VSS) is
listed too. It is clean in the kit's DRC deck, and its area is 102.09 um2
(run F1-R1: `taskset -c 4,5 signoff run signoff/prims.toml` at commit
54caf89, `SIGNOFF OPEN` with only this lvs item open). Its lvs item is held
open by a 'tool:' row of the pending list, because signoff's lvs refuses a
cell whose netlist holds no device, and a guard ring is a wire.
In its place, `tests/layout_ring.test` checks that Magic extracts the ring
as one net on its port VSS with no device. The p+ ring is matched in LVS
inside idm_5x1_ring, idm_3x2_ring, ccp_n100_ring and mirror_core, and the
n+ NWell ring inside ccp_p100_nring.

The kit's tap devices would give the ring a device, but signoff does not
take them. The kit's KLayout LVS deck extracts a ptap1 where p+ Activ in
PWell lies under the Substrate layer (40/0) and a TEXT (63/0) label `sub!`
touches that Substrate shape, and an ntap1 where n+ Activ lies in an NWell
that a TEXT label `well` touches. The kit's xschem symbol nets a ptap1 as a
two-pin device with its area A and perimeter P. Magic's ihp-sg13g2
technology writes Substrate over its ptap and hvptap types and extracts a
ptap1 in its lvs extraction style, but it has no 63/0 layer, so the label
would have to be added after Magic. signoff reads ptap1 and ntap1 in a
schematic as plain wires before it counts devices. A ring drawn with
hvptap, netlisted with one ptap1, was clean in the kit's DRC deck and was
refused by lvs with the same "the schematic holds no device" *(scratch,
not a project run: `signoff run CONFIG --only drc,lvs` on a configuration
under build/ at commit c42025e)*.

## 4. Characterisation

The own rows of the library are measured on Magic's extraction of each
drawn cell, at tt 27 C, ss 85 C (rppd and cap wcs) and ff -40 C (bcs).
Mismatch rows run at tt 27 C with fixed seeds. Every listed cell but
idm_2x045 and idm_3x2_ring is measured by a bench. The limits are derived
in the datasheet of each primitive, and the results of run CI2 are given
in the following table (CI3 gave the same figures).

| row | cell | limit | worst in CI2 | where |
|---|---|---|---|---|
| pair_ratio_nominal | idm_5x1_ring | at most 0.1 % | 1.79e-08 % | tt |
| pair_ratio_mismatch | idm_5x1_ring | sigma at most 6.81 % | 5.235 % | tt, 30 samples |
| pair_offset_nominal_n | ccp_n100_ring | at most 0.1 mV | 1.82e-10 mV | ff |
| pair_offset_nominal_p | ccp_p100_nring | at most 0.1 mV | 1.36e-10 mV | ff |
| pair_offset_mismatch_n | ccp_n100_ring | mean -/+ 3 sigma within +-4.08 mV | -3.021 to +2.815 mV | tt, 40 samples |
| pair_offset_mismatch_p | ccp_p100_nring | mean -/+ 3 sigma within +-2.63 mV | -1.741 to +1.558 mV | tt, 40 samples |
| pair_offset_nominal_n4 | ccp_n4 | at most 0.002 mV | 4.53e-11 mV | tt |
| pair_offset_nominal_p4 | ccp_p4 | at most 0.002 mV | 2.05e-10 mV | ff |
| pair_offset_mismatch_n4 | ccp_n4 | mean -/+ 3 sigma within +-20.42 mV | -16.454 to +14.492 mV | tt, 40 samples |
| pair_offset_mismatch_p4 | ccp_p4 | mean -/+ 3 sigma within +-13.13 mV | -9.345 to +10.395 mV | tt, 40 samples |
| cmim_ratio_nominal | cmim_10p | at most 0.1 % | 0.0298 % | ff |
| cmim_total_tt | cmim_10p | -5 to +5 % | +1.031 % | tt only |
| cmim_1to3_ratio_nominal | cmim_1to3 | at most 1 % | 0.402 % | ff |
| cmim_1to3_total_tt | cmim_1to3 | -5 to +5 % | +4.412 % | tt only |
| ladder_r_tt | rpl_64_1x1285 | at most 5 % | 0.00032 % | tt only |
| ladder_inl_mismatch | rpl_64_1x1285 | at most 0.5 LSB | 0.150 LSB | tt, 40 samples |
| ladder_step (stretch) | rpl_64_1x1285 | 0.3 to 0.5 mV | 0.3666 to 0.4341 mV | every corner at -40, 27, 85 C |
| ladder_r_tt_8 | rpl_8_05x1 | at most 5 % | 0.00030 % | tt only |
| ladder_step_8 (stretch) | rpl_8_05x1 | 0.56 to 0.74 mV | 0.5944 to 0.7021 mV | every corner at -40, 27, 85 C |

The pairs' mismatch rows hold Pelgrom's law at two areas. Over the 40
samples of run R4 of *Common-centroid pair and NWell guard ring* (section
9.4), whose bounds CI2 repeats to the last digit, the 4 um2 pairs' sigma
is 5.30 (nmos) and 5.98 (pmos) times that of the 100 um2 pairs, against
the 5 that the law predicts for a 25-fold area.

## 5. Interdigitated mirror

### 5.1 Drawing

`interdigitated_mirror NAME W L PATTERN ?options?` draws devices of equal
finger W and L from a pattern of units. A pattern is written either in
units, one letter a unit of two fingers around a shared drain
(`DAABBBBAAD`), or in fingers, one letter a finger (`DDAABBBBAADD`), with
rows separated by "/". D is a dummy, and any other capital letter names a
device. Every unit boundary and both row ends are the common source S. A
row must begin and end with a dummy unit, and a drain slot between two
different devices, or between a device and a dummy, is refused.

Each row is built from the bottom up as listed below.

1. A bulk tie strip with contacts and Metal1, p+ for n devices and n+ in
   the NWell for p devices. Every row carries its own, so every device
   diffusion lies within LU.b (20 um) of a tie.
2. One Metal2 drain track a device.
3. The diffusion, with fingers at the pitch L + SD and a contact column
   with Metal1 in every slot. Drain slots run down to their track and
   source slots up to the source bus.
4. One poly bar and one poly contact a unit.
5. One Metal2 gate track a device, and one for the dummies.
6. The Metal1 source bus.

Right of the rows, one Metal3 column a net carries the port label at its
top. Two device ends given the same net share a column, which is how a
block makes a diode. The options are listed in the following table.

| option | default | meaning |
|---|---|---|
| -nets | {} | device letter to `{g GATENET d DRAINNET}`; a letter not listed gets G<letter> and D<letter> |
| -s | S | common source |
| -vss | VSS | bulk (substrate or well), ties and dummy gates |
| -ring | 0 | width of a closed guard ring, 0 for none |
| -mos | n | device type, n (sg13_hv_nmos) or p (sg13_hv_pmos) |

A p mirror has n+ ties in its NWell, and its ring is an n+ ring in NWell.
Without a ring, one NWell covers the rows. The source may be the bulk net
itself (`-s VSS -vss VSS`), which gives one column and one port for both.
Two devices that share a gate net land on one column a track pitch apart,
and their via pads are joined in Metal2 to keep M2.b.

### 5.2 The pair cell and its bench

`idm_5x1_ring` is drawn by `interdigitated_mirror {5 1 DABBAD/DBAABD -ring
0.5}`. It holds devices A and B, each 8 fingers of 5/1 um `sg13_hv_nmos`
(40/1 um), and 8 dummy fingers, in a 0.5 um p+ ring. The extraction holds
the fingers one by one (24 devices of w = 5u l = 1u: 8 on DA, 8 on DB, 8
dummies with the gate on VSS), so the kit's mismatch is drawn for each
finger.

`benches/pair_ratio.sp` runs the pair as a simple mirror at 100 nA. S is
held 0.7 V above VSS, the mirror's working source height (architecture,
section 3.2). An ideal 100 nA source from {vdd} feeds GA = GB, and A's
drain is joined to them through a 0 V meter (`ia`), so gate current is not
counted. DB is held at V(DA) by an ideal unity VCVS through a 0 V meter
(`ib`). The bench prints `ia`, `ib`, `err_pct = 100 (ib/ia - 1)` (signed),
`abs_err_pct`, and the diode's slope. The slope `nut_mv = dVG/d(ln I)`
comes from two more operating points at 100 nA e^(+-0.1), and `n_slope =
nut_mv / UT` with UT = kT/q at the run's temperature. VGS is 0.655 V, and
VDS = VGS is far above 4 UT, at tt 27 C.

### 5.3 Limits

**pair_ratio_nominal.** The layout is common-centroid and symmetric, and
the bench holds the drains equal, so the devices alone give no systematic
error. Any error above 0.1 % is a layout or netlist fault. A finger lost or
misconnected would give 12.5 %.

**pair_ratio_mismatch.** The kit's mismatch model is the section "ngspice
mismatch parameters" of the SG13G2 hv MOS mismatch library, applied as in
the `sg13_hv_nmos` subcircuit of its PSP 103.6 mismatch library
(`delvto = agauss(0, delvto_mm/sqrt(m l w / um2))`, `factuo = agauss(1,
factuo_mm/sqrt(m l w / um2))`, one draw a device). For sg13g2_hv_nmos,
delvto_mm = 0.007 V and factuo_mm = 0.005. A device is 8 independent
fingers of 5 um2, whose average gives the same as one device of W L =
40 um2: sigma_VT = 0.007/sqrt(40) = 1.107 mV and sigma_beta =
0.005/sqrt(40) = 0.079 %. At this bias R2 gives `n_slope` = 1.2391 and
`nut_mv` = 32.05 mV at tt 27 C (UT = 25.865 mV). In weak inversion

    sigma(dI/I) = sqrt(2) sqrt((sigma_VT/(n UT))^2 + sigma_beta^2)
                = sqrt(2) sqrt(3.453^2 + 0.079^2) %  = 4.885 %

For N = 30 samples the sigma estimate's relative standard error is about
1/sqrt(2(N - 1)) = 13.1 %, so the limit is the prediction times 1 +
3/sqrt(58) = 1.394 (three standard errors), 6.81 %. A first choice of two
standard errors (6.17 %) sat only 1.20 times above the 300-sample sigma of
R2, so a fresh draw of 30 would have failed about one time in 15. A pair
of a quarter of the area has twice the sigma (9.77 %) and fails the row,
as does any pair whose sigma is 39 % or more above the kit's.

The kit also draws dw and dl of 3 nm (one sigma) a finger. In weak
inversion I is proportional to W/L, so they add 0.021 % and 0.106 % a
device, and with them the prediction is 4.887 %, 0.05 % more. The slope
that sets the pair's error is gm/I at a fixed drain, while the bench
measures the diode's. *(scratch, not a project run: a 1 mV gate offset on
B, tt 27 C, gives d ln I_B/dV = 1/(32.26 mV))*, 0.7 % from the diode's
32.05 mV, so the diode's slope stands for it.

### 5.4 Figures

The nominal figures of CI2 (equal to CI1's and R1's) are given in the
following table.

| corner | process, temp | err_pct (%) | n_slope | nut_mv |
|---|---|---|---|---|
| tt | tt, 27 C | -1.79e-08 | 1.2391 | 32.05 |
| ss | ss, 85 C | -3.98e-09 | 1.2591 | 38.86 |
| ff | ff, -40 C | +3.38e-09 | 1.2210 | 24.53 |

pair_ratio_nominal is met with a worst of 1.79e-08 %, which is ngspice's
numerical floor: the extraction is symmetric device for device.
pair_ratio_mismatch at tt 27 C over seeds 1 to 30 gives a sigma of
5.235 % against 6.81 %, with a mean of -0.066 % and samples from -8.56 %
to +15.90 % (the largest is 3.0 sigma of the prediction out). R2 gives a
sigma of 5.158 % over 300 samples (5.079 % in ln(ib/ia)) and a mean of
+0.81 %.

The hand figure is compared with the simulations in the following table.

| | sigma of err_pct | ratio to hand |
|---|---|---|
| hand, kit's delvto and factuo, n = 1.239 | 4.885 % | 1 |
| CI2, 30 samples (the row) | 5.235 % | 1.07 |
| R2, 300 samples | 5.158 % | 1.06 |

The 300-sample figure lies 1.4 of its standard errors (4.1 %) above the
hand figure, within the factor of 2 asked for. The seeds are fixed, so the
row changes only when the extracted netlist (its devices' order) or the
kit changes.

## 6. Not checked here

- Mismatch runs at tt 27 C only, because signoff draws samples at the
  typical corner. The weak-inversion sigma scales with 1/(n UT), so it is
  about 30 % larger at -40 C and 18 % smaller at 85 C. No row holds it
  there.
- idm_2x045 and idm_3x2_ring have no bench. signoff notes them as cells
  that no bench measured. They are signed off for DRC and LVS only.
- LVS does not prove that a guard ring is closed or tied. The devices'
  bulk is the substrate or the well either way, and an n ring broken in
  one place still extracts as one net through its NWell. The ring check of
  the plan (`r2:check:guard_ring_closed`) is still pending.
- Two faults of the random draw of issue 8 survive signoff's drc and lvs.
  Both are kept as planted bugs (`tests/faults/`) whose tests fail and are
  listed as misses. Without the left side of its ring, mirror_core still
  has one VSS net, and no rule asks for a closed ring, so only the pending
  ring check can catch it (test fault_ring_left_hand). Without the tie
  strip of its second row, mirror_core breaks no rule, because the ring
  and the other rows' ties keep every n+ active within 14.4 um of a p+
  tie, against the 20 um of LU.b *(scratch, not a project run: a KLayout
  script on the patched GDS of the test at commit b121a21)*. It stays a
  known, harmless survivor unless a rule asks for a tie in every row (test
  fault_tie_row_hand). Each test builds a clean and a patched copy under
  build/faults/ and took 23 s and 21 s on two cores (`taskset -c 4,5
  tclsh tests/NAME.tcl` at commit b121a21). A patch that widens the
  Metal1 of the ring's left side onto the first source column was caught
  by lvs (S shorted to VSS) in the same test, tried once by hand. A ring
  side moved onto the devices' active never reaches signoff, because
  `make layout` stops on Magic's DRC errors (pSD.j1, Cnt.f, Gat.d).
- Gradients are not modelled by the kit, so no row sees a linear gradient
  across a cell.
