# Layout primitives: characterisation

Every figure below names the run that made it. The rows are in
`signoff/prims.toml`, the bench in `benches/pair_ratio.sp`; the netlist that
is simulated is Magic's extraction of the drawn cell (signoff's pex), not the
generated schematic.

## Interdigitated pair `idm_5x1_ring`

### The cell and the bench

`idm_5x1_ring` is drawn by `interdigitated_mirror {5 1 DABBAD/DBAABD -ring 0.5}`:
devices A and B, each 8 fingers of 5/1 um `sg13_hv_nmos` (40/1 um), 8 dummy
fingers, in a 0.5 um p+ ring. The extraction holds the fingers one by one
(24 devices of w = 5u l = 1u: 8 on DA, 8 on DB, 8 dummies with gate on VSS),
so the kit's mismatch is drawn for each finger.

`benches/pair_ratio.sp` is a simple mirror at 100 nA:

- S held 0.7 V above VSS, the mirror's working source height
  (architecture 3.2);
- an ideal 100 nA source from {vdd} into GA = GB, A's drain joined to them
  through a 0 V meter (`ia`, so gate current is not counted);
- DB held at V(DA) by an ideal unity VCVS through a 0 V meter (`ib`);
- prints `ia`, `ib`, `err_pct = 100 (ib/ia - 1)` (signed), `abs_err_pct`,
  and the diode's slope: `nut_mv = dVG/d(ln I)` from two more operating
  points at 100 nA e^(+-0.1), and `n_slope = nut_mv / UT` with UT = kT/q at
  the run's temperature (a B-source on `temper`).

VGS is 0.655 V and VDS = VGS, far above 4 UT, at tt 27 C.

### Rows

| row | figure | limit | where |
|---|---|---|---|
| pair_ratio_nominal | pair_ratio.abs_err_pct | max 0.1 % | tt, ss, ff; no mismatch |
| pair_ratio_mismatch | pair_ratio.err_pct, sigma of 30 samples | max 6.81 % | tt 27 C, seeds 1..30 |

**pair_ratio_nominal.** The layout is common-centroid and symmetric, and the
bench holds the drains equal, so the devices alone give no systematic error.
Any error above 0.1 % is a layout or netlist fault (a finger lost or
misconnected would give 12.5 %).

**pair_ratio_mismatch: the limit.** From the kit's mismatch model, section
"ngspice mismatch parameters" of the SG13G2 hv MOS mismatch library, applied
as in the `sg13_hv_nmos` subcircuit of the PSP 103.6 "COMMON SG 13 MOS
MODELS" mismatch library (`delvto = agauss(0, delvto_mm/sqrt(m l w / um2))`,
`factuo = agauss(1, factuo_mm/sqrt(m l w / um2))`, one draw per device):

- sg13g2_hv_nmos: delvto_mm = 0.007 V, factuo_mm = 0.005.
- A device is 8 independent fingers of 5 um2; their average gives the same
  as one device of W L = 40 um2: sigma_VT = 0.007/sqrt(40) = 1.107 mV,
  sigma_beta = 0.005/sqrt(40) = 0.079 %.
- n at this bias: `n_slope` = 1.2391, `nut_mv` = 32.05 mV at tt 27 C
  (UT = 25.865 mV), run R2 below. It agrees with the 1.24 of
  architecture 3.2.
- Weak inversion: sigma(dI/I) of the pair
  = sqrt(2) sqrt((sigma_VT/(n UT))^2 + sigma_beta^2)
  = sqrt(2) sqrt(3.453^2 + 0.079^2) % = **4.885 %** (the prediction).
- Sampling margin for N = 30: the sigma estimate's relative standard error
  is about 1/sqrt(2(N - 1)) = 1/sqrt(58) = 13.1 %, so the limit is the
  prediction times 1 + 3/sqrt(58) = 1.394 (three standard errors): **6.81 %**.
  A first choice of two standard errors (6.17 %) sat only 1.20 times above
  the 300-sample sigma of run R2, so a fresh draw of 30 would have failed
  about one time in 15; three put it 1.32 times above.
- A pair of a quarter of the area has twice the sigma, 9.77 %, and fails
  the row; so does any pair whose sigma is 39 % or more above the kit's.

Left out of the prediction, and why: the kit also draws dw and dl of 3 nm
(one sigma) per finger. In weak inversion I is proportional to W/L, so they
add 0.021 % and 0.106 % per device (3 nm over 5 um and 1 um, over sqrt(8)
fingers); with them the prediction is 4.887 %, 0.05 % more.

The slope that sets the pair's error is gm/I at a fixed drain, and the bench
measures the diode's (drain = gate). *(scratch, not a project run: a 1 mV
gate offset on B, tt 27 C, gives d ln I_B/dV = 1/(32.26 mV))*, 0.7 % from
the diode's 32.05 mV, so the diode's slope stands for it.

### Figures

Run R1: `signoff run signoff/prims.toml -v` (signoff 1.6c, on commit f93a4d3
with this bench and these rows in the working tree, the limit then at
6.17 %), ended
`SIGNOFF PASS prims: 5 passed; not applicable: lef, rebuilt, goals, faults`.
The clean-clone `.ci/run` at 74a402d gave the same figures against the
limit of 6.81 % (sigma 5.235 %), and ended `SIGNOFF PASS` too.
Values from `build/signoff/prims/spec/values.csv` and the runs' logs under
`build/signoff/prims/spec/pair_ratio/`.

| corner | process, temp | err_pct (%) | n_slope | nut_mv |
|---|---|---|---|---|
| tt | tt, 27 C | -1.79e-08 | 1.2391 | 32.05 |
| ss | ss, 85 C | -3.98e-09 | 1.2591 | 38.86 |
| ff | ff, -40 C | +3.38e-09 | 1.2210 | 24.53 |

pair_ratio_nominal: worst |err_pct| 1.79e-08 % against 0.1 %, met. This is
ngspice's numerical floor: the extraction is symmetric device for device.

pair_ratio_mismatch, tt 27 C, seeds 1..30: sigma **5.235 %** against
6.81 %, met; mean -0.066 %, samples from -8.56 % to +15.90 % (the largest is
3.0 sigma of the prediction out). n_slope over the samples 1.236 to 1.243.

Run R2 (design time, not a sign-off): `signoff sim signoff/prims.toml
pair_ratio --corner tt --samples 300`: sigma 5.158 % over 300 samples
(5.079 % in ln(ib/ia)), mean +0.81 %, from -12.67 % to +19.50 %; nominal
n_slope 1.2391, nut_mv 32.05 (the n used above).

### Hand calculation against the simulation

| | sigma of err_pct | ratio to hand |
|---|---|---|
| hand, kit's delvto and factuo, n = 1.239 | 4.885 % | 1 |
| R1, 30 samples (the row) | 5.235 % | 1.07 |
| R2, 300 samples | 5.158 % | 1.06 |

Within the factor of 2 asked for, and within the sampling error: the
300-sample figure is 1.4 of its standard errors (4.1 %) above the hand
figure. Taking R2 as the true sigma, the row's limit is 1.20 times it, so a
new draw of 30 samples would fail about one time in 15; the seeds are fixed,
so the row changes only when the extracted netlist (its devices' order) or
the kit does.

### Not checked here

- Mismatch only at tt 27 C: the row's samples run at the typical corner.
  The weak-inversion sigma scales with 1/(n UT), so at -40 C (nUT 24.5 mV)
  it is about 30 % larger and at 85 C about 18 % smaller; no row holds it.
- Only the 100 nA bias; `idm_2x045` and `idm_3x2_ring` have no bench yet
  (signoff notes them as cells that no bench measured).
