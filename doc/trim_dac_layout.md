# Trim DAC layout `trim_dac`

`trim_dac` is the layout of the mirror's trim DAC: the 64-unit rppd ladder
with its end dummies and p+ ring, and below it the six-level tree of 126
sg13_hv_nmos switches with its six inverters, which passes the selected
tap to VG2. It is drawn by `::sautune::trim_dac` (`blocks/trim_dac.tcl`)
from the library's `rppd_ladder` and a new primitive, the switch row
(`lib/switch_row.tcl`). LVS compares it with the xschem netlist of
`xschem/trim_dac.sch`, whose circuit is described in *Trim ladder and tap
selector schematics* (section 1).

The runs named in this datasheet are listed in the following table.

| run | command | commit | date | result |
|---|---|---|---|---|
| L1 | `rm -rf build/gds build/mag build/netlist`, then `taskset -c 0,1 make layout netlist` | c330471 | 2026-12-25 | `layout: trim_dac magic_drc_errors = 0`, 1 EXTBlock shape added |
| S1 | `taskset -c 0,1 signoff run signoff/mirror.toml --only drc,lvs,pex -v` (signoff 1.6c), on the build of L1 | c330471 | 2026-12-25 | drc, lvs and pex passed on mirror_core and trim_dac, `SIGNOFF PARTIAL` (lock, lef, spec, rebuilt, goals and faults not run) |
| M1 | `CELLS=LIST magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc blocks/layout.tcl` on two cores, LIST holding trim_dac only, in a copy of the tree | c330471 | 2026-12-25 | 0.78 to 0.99 s over three runs |
| T1 | `taskset -c 0,1 bash tests/run.sh` | c330471 | 2026-12-25 | `tests: 1005 passed, 0 failed, 3 listed misses` in 339 s |

The full `signoff run signoff/mirror.toml` was not run for this datasheet.

## 1. Floorplan

The ladder lies on top, as the library draws it (*rppd ladder
rppd_ladder*, section 1), with its bodies vertical at a pitch of 1.40 um
and tap Tk in the 0.40 um gap right of body k. Below it stand six rows of
switches, one row a level of the tree, level 1 nearest to the ladder and
level 6 at the bottom. Each row carries its own inverter at its left end,
and the inverters' PMOS share one NWell column on the cell's left edge.

Every node of the tree is one two-finger unit of 1.0/0.45 um fingers. The
node is the shared middle diffusion, the even input is the left outer
diffusion under the TbB gate and the odd input the right outer diffusion
under the Tb gate. A level-1 unit stands midway between its two taps, and
every unit above stands midway between its two inputs, so that each level's
wires stay inside their own pair and no two of them cross. The rows are
listed in the following table (y is the bottom of the row's diffusion, with
the origin at the ladder's first body).

| level | units | gates | unit pitch (um) | y (um) |
|---|---|---|---|---|
| 1 | 32 | T0, T0B | 2.8 | -4.33 |
| 2 | 16 | T1, T1B | 5.6 | -8.13 |
| 3 | 8 | T2, T2B | 11.2 | -11.93 |
| 4 | 4 | T3, T3B | 22.4 | -15.73 |
| 5 | 2 | T4, T4B | 44.8 | -19.53 |
| 6 | 1 | T5, T5B | | -23.33 |

The single level-6 unit stands at x = 45.3 um, the middle of taps 0 to 63,
and its node leaves the cell at the bottom as VG2.

The cell's bounding box runs from (-6.00, -25.28) to (94.07, 4.215) um,
which is 100.07 x 29.495 um. signoff gives trim_dac.area_um2 = 2951.6 um2
(run S1), the area of that box. The ladder alone (`rpl_64_1x1285`) is
686.9 um2 of it. Levels 2 to 6 leave most of their rows empty, because
each row spans the ladder's width for its wires only.

## 2. Wiring

The taps run straight down into level 1. An even tap continues its own
Metal2 stub below the ring to the unit's left input, 0.15 um to its left.
An odd tap, whose stub leaves the ladder at the top, drops from its head
via into Metal3 and runs down over the 0.40 um gap between two bodies,
across the ring, to a via stack on the unit's right input. No wire crosses
a resistor body. Tap 64 (L64) goes to no switch, and its stub is only
labelled.

Between two rows, each node leaves its unit downward in Metal2, turns
along a horizontal Metal2 jog 1.40 um below its row's diffusion, and drops
to its parent's input. Each row has two Metal1 gate buses above its
diffusion, TbB (0.20 um above) and Tb (0.70 um above). The left gate of
every unit is contacted on TbB and the right gate, which runs on under
TbB, on Tb. The inverter's drains drive TbB and its gates sit on Tb, whose
left end carries the port Tb.

The wiring capacitance of the extracted cell (trim_dac.wiring_fF, run S1)
is 323.9 fF in all. Of it, 160.9 fF lies on VSS. Each gate bus carries
most of the rest, 40.4 fF on T0 and 37.2 fF on T0B for the widest row and
13.9 fF on T5. A tap carries 1.2 to 1.6 fF, and VG2 0.46 fF. These figures
are sums of the coupling capacitors of the pex netlist,
`build/signoff/mirror/netlists/trim_dac.spice`.

## 3. Supplies and substrate

Every row has a p+ tie strip with Metal1 0.45 um below its diffusion, so
every switch lies within about 2 um of a tie. A Metal2 rail at x = -0.29 um,
between the inverters and the tree, joins the six tie strips and the
ladder's ring (VSS). The inverters' NMOS sources run down onto their row's
tie strip. The PMOS (2.0/0.45 um) stand in one NWell column, each beside
an n+ well tie, under a Metal1 VDD column that runs the cell's height. The
rows are placed at a pitch of 3.80 um, which is the height of one row, so
the NWell and the VDD column of the six rows abut into one piece.

The tree has no guard ring of its own. The ladder keeps its p+ ring.

## 4. Ports

The ports are labelled on metal in the top cell, in the order of the
schematic, as listed in the following table.

| port | layer | place |
|---|---|---|
| VDD | Metal1 | VDD column, top of row 1 |
| VSS | Metal2 | VSS rail, just below the ladder's ring |
| VG2 | Metal2 | bottom end of the level-6 node, x = 45.3 um |
| VG2C | Metal2 | tap 32, below the ring |
| L0 | Metal2 | tap 0, below the ring |
| L31, L33, L63 | Metal3 | odd taps, below the ring |
| L64 | Metal2 | tap 64 stub, below the ring |
| T0 to T5 | Metal1 | left end of each row's Tb bus |

The six inverter outputs carry plain labels T0B to T5B on their buses, so
the extracted netlist names them as the schematic does. They are not
ports.

## 5. Switch row primitive

`draw_switch_row X0 YD W L CENTRES ?options?` draws one row into the
current cell, with the left edge at X0 and the diffusion bottom at YD. It
places one unit at each centre in CENTRES and returns a dict with the Metal2
landing points of every unit's inputs and node, the y of the tie strip,
the row's top and bottom, the VDD column and the two buses. The caller
routes the inputs and nodes. `switch_row NAME W L CENTRES ?options?` draws
one row as a cell, with inputs I0, I1, ... and nodes N0, N1, ... labelled,
for the tests. The options are listed in the following table.

| option | default | meaning |
|---|---|---|
| -odd | T | gate of every odd input, and the inverter's input |
| -even | TB | gate of every even input, and the inverter's output |
| -vss | VSS | substrate and tie strip |
| -vdd | VDD | NWell tie and PMOS source |
| -inverter | 1 | draw the inverter at the left end (0 for none) |

The row is refused before anything is drawn when L is below Gat.a3
(0.45 um), W holds no contact, a centre is off the 5 nm grid or no number,
two centres are less than a unit and 0.70 um apart (2.80 um for 1/0.45 um)
or out of order, the first unit would overlap the inverter (6.26 um from
X0 for 1/0.45 um), the four nets are not four different net names, or an
option is unknown. The NWell reaches NW.c1 below the PMOS, whose width is
2 W, so the row grows taller for W above 1.12 um.

`::sautune::write_cell` saves the subcells of a cell beside it, so
`build/mag/trim_dac.mag` opens with its ladder `trim_dac_rpl`. Cells
without subcells are saved as they were before.

## 6. Sign-off

The results of run S1 for trim_dac are listed in the following table.

| check | result | figure |
|---|---|---|
| drc | no violation in the kit's KLayout deck | |
| lvs | 204 devices and 15 ports match | trim_dac.area_um2 = 2951.6 um2 |
| pex | passed | trim_dac.wiring_fF = 323.9 fF, 0 resistors |

mirror_core passed the same checks in S1 with its figures unchanged
(4223.2 um2, 605.1 fF). The 204 devices are the 126 switches, the 6
inverters (12 devices), the 64 ladder units and the two shorted dummies.

The times of run S1 are listed in the following table. signoff runs the
kit's DRC deck once over both cells, so drc has no time of its own for
trim_dac. One Magic extraction of each cell serves both lvs and pex. The
machine was shared, and the drc time ranged from 8.4 s to 15.8 s over
three runs on equal layouts.

| step | seconds | from |
|---|---|---|
| Magic drawing and Magic DRC of trim_dac | 0.78 to 0.99 | run M1 |
| signoff drc, both cells | 15.8 | `build/signoff/mirror/report.json` of S1 |
| signoff lvs, both cells | 1.7 | the same |
| signoff pex, both cells | 1.7 | the same |
| Magic extraction of trim_dac | 0.96 | `cells/trim_dac/extract.log.cmd` to `extract.log` of S1 |
| netgen on trim_dac | 0.09 | `cells/trim_dac/netgen.log.cmd` to `netgen.log` of S1 |

## 7. Tests

The tests of this layout are listed in the following table. All passed in
run T1.

| file | runs in | what |
|---|---|---|
| tests/lib_switch.test | tclsh | Row geometry for 1/0.45 and 2/1 um. Centres at the least spacing and 5 nm closer, at the inverter's edge and 5 nm past it, descending, equal, off the grid, text and missing. Short L, narrow W, a bad edge and the options. The tree's tap x, unit counts 32 to 1, every unit midway between its inputs, every row within the row's plan, and the mirror list (25 tests). |
| tests/layout_switch.test | Magic | A DRC control, and DRC of two units with the inverter, three units at the least spacing, 2/1 um units with a 4 um PMOS and two stacked rows. The extracted devices, nets and ports of a row. For trim_dac, DRC, the saved ladder subcell, device counts and sizes, the ports in the schematic's order, every level-1 node on taps 2j (T0B) and 2j+1 (T0), and VG2 on T5 and T5B (13 tests). |

The planted ring and tie faults of mirror_core (tests fault_ring_left_hand
and fault_tie_row_hand) build the whole mirror list, which now holds
trim_dac, and judge the drc and lvs items of mirror_core alone. The ring
fault opens trim_dac's ladder ring too, whose VSS label then lies on no
metal (Pin.e), and that item is not counted as a catch for mirror_core. A
drc item that signoff splits by rule (CELL/RULE) folds into its cell. Both
tests still fail as listed misses, in 22 s and 24 s within run T1 (23 s
and 21 s before trim_dac joined the list, *Layout-primitive library*,
section 6). Each copy now draws, netlists and checks trim_dac too, which
costs a few seconds, and the shared machine moved the times of the same
tests by more than that (35 s and 31 s in a run of their own on commit
157502d). `tests/lib_ring_faults.test` holds three new cases for the
folding and for items of another cell.

The level-1 test failed, as it must, on a scratch copy of the block in
which every even tap was wired to the odd input and the odd tap to the
even one. DRC and the port test failed there too.

## 8. Not checked here

- No bench runs on the extracted trim_dac. The trim rows of the mirror
  still run on its schematic, so the wiring capacitance of section 2 and
  the junctions of the switches are in no simulated figure.
- The gate buses cross every tap wire of their row. In the pex netlist of
  S1, T0 couples 0.009 to 0.056 fF and T0B 0.001 to 0.13 fF into each tap.
  The ladder settles from such a charge within nanoseconds, but this
  was not simulated.
- The odd taps' Metal3 runs over the gaps between ladder bodies. Their
  coupling to the bodies is in the pex netlist but was not compared with
  a ladder whose taps all leave at one side.
- LVS does not prove the tie strips or the NWell tie sufficient. The LU.b
  check of the plan is still pending for every cell.
- The odd taps' Metal2 stubs above the ring, drawn by the ladder
  primitive, end open. They add a little capacitance to L1 to L63 and
  nothing else.
