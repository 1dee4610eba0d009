# mirror_ota layout

## 1. The cell

mirror_ota is the first stage of the mirror's OTA, a folded-cascode stage
with a p-channel input pair (MP1 on IN, MP2 on VC), p cascodes MP3 and MP4,
n cascodes MN3 and MN4, the low-voltage cascode load MN1 and MN2, the bias
chain MB0 to MB6 with the tail MT, the sink Mo and the compensation
capacitor C_G from G to VSS. Its circuit and sizing are described in
*mirror_ota: first design study*. The layout is drawn in Magic by
`blocks/mirror_ota.tcl` (`::sautune::mirror_ota`), listed in
`blocks/mirror_list.tcl`, and built by `make layout` into
`build/gds/mirror_ota.gds`. LVS matches it against the xschem netlist of
`xschem/mirror_ota.sch`.

Every device group is a subcell drawn by a primitive of the library
(*Layout-primitive library*), and the top cell places the subcells and
wires them in Metal3 to Metal5. No device is drawn in the top cell.

## 2. Ports

The ports are labelled on metal in the top cell, in the order of the
schematic's symbol, as listed in the following table.

| port | layer | place | function |
|---|---|---|---|
| VDD | Metal4 | pad at the left edge, on its channel track | 3.3 V supply, bulk of every p device |
| VSS | Metal4 | pad at the left edge, on its channel track | ground, bulk of every n device, C_G's bottom plate |
| IN | Metal3 | on MP1's gate column of the input pair | non-inverting input |
| VC | Metal3 | on MP2's gate column of the input pair | inverting input |
| IBIAS | Metal3 | on the gate column of MB0 and MB1 | bias current input |
| G | Metal4 | on its channel track, at its left end | first-stage output, C_G's top plate |
| SO | Metal4 | pad at the left edge, on its own track | drain of Mo |

IN, VC and IBIAS each reach one part only, so they are labelled on that
part's pin and have no track. This keeps IN and VC short. A block above
mirror_ota must reach them from the channel.

## 3. Parts

Each part is one primitive cell with its own 0.5 um guard ring: a p+ ring
tied to VSS around n devices, and an n+ ring in NWell tied to VDD around p
devices. Every part holds dummy units at its row ends. The parts are listed
in the following table, with fingers as W/L in um.

| part | devices | primitive | fingers | pattern |
|---|---|---|---|---|
| pb | MB2 (A), MT (B), MB3 (C) | interdigitated_mirror, p, source VDD | 50, 4, 2 of 1/10 | 7 rows of 4 units, B and C in the middle rows |
| b45 | MB4 (A), MB5 (B) | interdigitated_mirror, n, source VSS | 2 and 2 of 1/20 | `DAD/DBD` |
| b6 | MB6 | interdigitated_mirror, p, source TS | 2 of 0.5/20 | `DAD` |
| in | MP1 (A), MP2 (B) | common_centroid_pair, p, source TS | 4 and 4 of 5/5 | ABBA/BAAB in 2 rows, dummy rows above and below |
| mo | Mo | interdigitated_mirror, n, source VSS | 2 of 2/4 | `DAD` |
| mp4, mp3 | MP4, MP3 | interdigitated_mirror, p, sources A2 and A1 | 2 of 5/2 each | `DAD`, two equal cells side by side |
| mn4, mn3 | MN4, MN3 | interdigitated_mirror, n, sources Y2 and Y1 | 2 of 5/2 each | `DAD`, two equal cells side by side |
| mn12 | MN1 (A), MN2 (B) | interdigitated_mirror, n, source VSS | 4 and 4 of 2.5/10 | `DABD/DBAD`, common centroid in x and y |
| nb | MB0 (A), MB1 (B) | interdigitated_mirror, n, source VSS | 40 and 2 of 1/4 | 3 rows of 7 units, B in the middle |
| cg | C_G | cmim_array | 16 units of 20.4 x 20.4 | 4 x 4 units in a ring of 20 dummy units |

MP3 and MP4, and MN3 and MN4, have different sources, so each device is a
cell of its own, and the two cells of a pair are equal and placed side by
side. MT is placed in pb with MB2 and MB3 because all three share the gate
PB and the source VDD, so the tail current is a ratio of fingers of one
array. The dummies of a part share its source diffusion. Where that source
is a signal net (TS, A1, A2, Y1, Y2), the dummies are in the schematic
too (section 6).

## 4. Floorplan

The top cell is built around one horizontal routing channel, 12.6 um high,
between y = 0 and y = 12.6 um. It holds 13 Metal4 tracks at a 0.8 um pitch,
one for each net that two parts share and for VDD and SO: from the top,
G, VSS, VDD, PB, TS, VBN, VBP, A1, A2, SO, X1, Y2 and Y1. The parts are
placed as follows (x in um in the cell's coordinates, where the pads begin at x = -1.6 um).

| place | parts, left to right | orientation | pins |
|---|---|---|---|
| below the channel | mo (0 to 32), mp4, mp3, mn4, mn3 (35 to 132), mn12 (134 to 225), nb (227 to 313) | as drawn | up, Metal3 risers to the tracks |
| above the channel, left | pb (0 to 49), b45 (57 to 72), b6 (79 to 88) | turned a quarter clockwise, standing | right, Metal3 to a Metal5 riser a pin |
| above the channel, middle | in (95 to 149) | upside down | down, Metal5 from a via stack |
| above the channel, right | cg (152 to 303) | as drawn | its G and VSS buses lie on the G and VSS tracks |

Risers from below are Metal3 and risers from above are Metal5, so the two
never meet, and the tracks run in Metal4 between them. The long-L parts
(pb, b45, b6) stand beside C_G, whose height (135 um) sets the height of
the cell. The G pins of mo, mp4 and mn4 lie left of the array, because
the array's VSS bus runs in Metal3 under its whole width just below the G
track. The generator refuses a G pin of the lower row under the array.

C_G is a cmim_array of 4 x 4 active units of 20.4 x 20.4 um in a ring of
20 dummy units, all dummies with both plates on VSS. MIM.g allows at most
5625 um2 for one plate, so the 81.6 x 81.6 um plate of the study is split
into 16 units of the same total area. The cap_cmim model gives 10.040 pF
for the 16 units against 10.001 pF for the single plate at typical
*(scratch, not a project run: an ngspice AC run of the two forms with the
kit's cornerCAP.lib cap_typ)*.

## 5. Size and wiring capacitance

The size and the extracted wiring capacitance from run L1 (section 7) are
given in the following table.

| figure | value | source |
|---|---|---|
| area | 52829 um2 | signoff's `mirror_ota.area_um2` |
| bounding box | 314.55 x 167.95 um | the GDS of the same build, read with klayout.db |
| extracted wiring capacitance | 1669.8 fF | signoff's `mirror_ota.wiring_fF` |
| G | 261.2 fF, of which 250.9 fF to VSS | summed from signoff's extracted netlist of mirror_ota |
| IN | 60.2 fF, of which 32.3 fF to VDD and 18.7 fF to VC | as above |
| VC | 47.2 fF | as above |

Most of G's wiring capacitance lies inside the capacitor array, between
its top-plate tracks and the VSS rail, and it adds 2.5 % to C_G. The
tracks of G in the channel add about 10 fF. IN's capacitance is that of
the input pair's own gate tracks inside `in`, where the tracks of IN and VC
run side by side over the NWell.

## 6. Schematic and layout

The primitives draw units of two fingers, and the kit's MIM rule limits a
plate to 5625 um2, so the layout splits every device into fingers and C_G
into 16 units. The schematic `xschem/mirror_ota.sch` keeps the devices of
the design study, one instance each, and signoff's LVS matches them
because it merges parallel devices before it compares total W and L. The
forms of the two views are listed in the following table.

| device | schematic (W/L, ng, m) | layout (finger W/L, fingers) | total W/L (um) |
|---|---|---|---|
| MB0 | 2/4, 1, 20 | 1/4, 40 | 40/4 |
| MB1 | 2/4, 1, 1 | 1/4, 2 | 2/4 |
| MB2 | 2/10, 1, 25 | 1/10, 50 | 50/10 |
| MT | 2/10, 1, 2 | 1/10, 4 | 4/10 |
| MB3 | 2/10, 1, 1 | 1/10, 2 | 2/10 |
| MB4, MB5 | 2/20, 1, 1 | 1/20, 2 | 2/20 |
| MB6 | 1/20, 1, 1 | 0.5/20, 2 | 1/20 |
| MP1, MP2 | 20/5, 2, 1 | 5/5, 4 | 20/5 |
| MP3, MP4 | 10/2, 1, 1 | 5/2, 2 | 10/2 |
| MN3, MN4 | 10/2, 1, 1 | 5/2, 2 | 10/2 |
| MN1, MN2 | 10/10, 1, 1 | 2.5/10, 4 | 10/10 |
| MO | 4/4, 1, 1 | 2/4, 2 | 4/4 |
| CG | 81.6 x 81.6, m 1 | 20.4 x 20.4, 16 units | 6658.6 um2 |

MB1 is a single 2/4 um finger in the study, which a unit of two fingers
cannot draw, so MB0 and MB1 are both drawn with fingers of 1/4 um, which
keeps their ratio. A 1 um finger carries 5.6 % less current than a 2 um
finger at MB0's gate voltage at tt 27 C *(scratch, not a project run: an
ngspice operating point of the two forms at 1 uA into MB0)*. The rows of
mirror_ota read the extracted netlist, which holds the drawn fingers. The
rows of the whole mirror read the schematic, so they see 2 um fingers in
MB0 and in its ladder copies MLN and MLM until the whole mirror is laid
out. The 16 units of C_G hold 10.040 pF against 10.001 pF for the single
plate (an ngspice AC run of the two forms at 1 MHz), because their
perimeter is four times as long.

Six dummy devices were added to the schematic. signoff's LVS drops the
dummies whose terminals are all on one net and counts the others as
devices, so the dummies that share a signal source are written out, each
with its gate on its bulk, as listed in the following table.

| device | type | fingers | drain = source, gate, bulk |
|---|---|---|---|
| MDIN | p | 24 of 5/5 | TS, VDD, VDD |
| MDB6 | p | 4 of 0.5/20 | TS, VDD, VDD |
| MDP3, MDP4 | p | 4 of 5/2 each | A1 and A2, VDD, VDD |
| MDN3, MDN4 | n | 4 of 5/2 each | Y1 and Y2, VSS, VSS |

The schematic was first written as drawn, each split device as m fingers
of the drawn width and C_G as 16 units. The mirror's benches then lost
their operating points at some points, and which points changed with
every form that was tried. The forms and their outcomes are listed in the
following table (2026-12-25).

| devices, C_G | commit | outcome |
|---|---|---|
| one device of `ng` fingers, `m=16` | d293bd4 | `tclsh tests/ota_hand.tcl` found no loop operating point |
| m fingers, `m=16` | 125e292 | iq_hand's DC sweep stopped at 3 of 13 points, trim_step_hand lost code 10 |
| m fingers, 16 instances | 52b3858 | `signoff run signoff/mirror.toml`: lin, tune, clamp, iq and trim lost 1 to 3 points each, and mirror_loop_hand's hand T0 missed the bench by 11.6 % |
| m fingers, one instance of m = 16, a 1e14 Ohm shunt on every node | 02d2fe3 | `signoff run signoff/mirror.toml`, stopped after the spec group's runs: 24 runs of lin, tune, tune6, clamp, iq, step and trim gave no value |
| the study's forms, the dummies, one plate | 0029609 | the run of section 7 |

Every cap_cmim holds a 55 mOhm series resistor, so each instance of C_G
adds a node. The kit's PSP models ignore gmin, so ngspice's gmin stepping
does little, and a point that Newton misses falls through to the
transient operating point, whose outcome moves with any change of the
netlist. The bench's convergence and not the circuit is at fault, and a
schematic written as drawn is left for the whole mirror's layout, whose
rows will read the extracted netlist.

## 7. Sign-off

The runs behind the figures of this datasheet are listed in the following
table. Each ran on 2026-12-25. L1 to S1 ran in the worktree of the
layout on two cores (`taskset -c 0,1`), with the schematic then written
as drawn (section 6). W1 ran on main on eight cores.

| run | command | commit | result |
|---|---|---|---|
| L1 | `signoff run signoff/mirror.toml --only drc,lvs,pex -v` | a2121a4 | `SIGNOFF PARTIAL`, drc, lvs and pex passed on mirror_core and mirror_ota |
| F1 | `signoff run signoff/mirror.toml --only drc,lvs -v` in a copy with `tests/faults/ota_output_open.patch` applied, after `make layout netlist` | a2121a4 | lvs failed on mirror_ota only |
| F2 | as F1, with `tests/faults/comp_cap_removed.patch` | a2121a4 | drc and lvs passed |
| S1 | `signoff sim signoff/mirror.toml loop --schematic --corner tt --at temp=27 --at iin=1e-9 --at gain=0.1 --samples 0` | 943e8fc | phase margin 68.66 deg on the schematic |
| W1 | `signoff run signoff/mirror.toml`, after `make layout netlist` | 41713c9 | `SIGNOFF OPEN`: drc, lvs, pex and faults (4 of 4) passed, and every item of the spec check passed but the layout items of the whole mirror, which are pending |

The results for mirror_ota are given in the following table. signoff
checks the cells of the configuration in one run of the kit's DRC deck
and extracts them side by side, so the check times cover every cell.

| check | result | time |
|---|---|---|
| drc | no violation in the kit's KLayout deck | 7 s in W1 (three cells) |
| lvs | 24 devices and 7 ports match in W1, after LVS merged the drawn fingers (39 devices in L1, with the schematic as drawn) | 2 s in W1 (three cells) |
| pex | 1670 fF of wiring and no resistors | 2 s in W1 (three cells) |

`make layout` draws mirror_ota in Magic in 1.1 s, with no Magic DRC error.
`signoff extract signoff/mirror.toml mirror_ota` writes the netlist that
the rows of mirror_ota read, `build/extracted/mirror_ota.spice`.

### 7.1 Rows after extraction

The rows ota_gain and ota_offset are binding and read the extracted
netlist of mirror_ota, with the extracted mirror_core in the bench. The
first-stage gain of run W1 is given in the following table, in dB, as
the least over the four points of Iin (1 nA, 1 uA) and gain (0.03, 30)
at each corner and temperature.

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 92.37 | 90.84 | 82.33 |
| ss | 92.97 | 90.97 | 84.06 |
| ff | 92.19 | 89.77 | 77.44 |

The least, 77.44 dB at ff, 85 C, Iin 1 nA and gain 0.03, clears the
row's 70 dB. The offset of run W1 (40 samples at tt, Iin 10 nA, gain 1)
is given in the following table as the mean minus and plus 3 sigma.

| temperature | mean - 3 sigma | mean + 3 sigma |
|---|---|---|
| -40 C | -4.162 mV | 3.723 mV |
| 27 C | -4.105 mV | 3.669 mV |
| 85 C | -4.060 mV | 3.639 mV |

Both ends lie within the row's 8.5 mV. The bench `ota_ol` puts a 1e14 Ohm
shunt on every node, because two of its 36 points (tt, 27 C, Iin 1 uA,
gain 30 and ss, -40 C, Iin 1 nA, gain 30) found no operating point on the
extracted netlist without it. The shunt draws 12 fA at 1.2 V.

## 8. Planted faults

Two planted faults act on the layout. `tests/faults/ota_output_open.patch`
leaves out the wire from Mo's drain to the SO pad, and signoff's lvs
reports in F1 that port SO lacks Mo's drain. `tests/faults/comp_cap_removed.patch`
takes C_G out of the schematic and out of the generator's parts, so that
layout and schematic still agree (F2) and only the loop's phase-margin rows
can catch it, as their fault entries expect. In W1 the faults check
passed with all four entries caught.

## 9. Not checked

- The schematic keeps the study's device forms, so the rows of the whole
  mirror, which read the schematic, do not see the drawn finger widths
  (section 6). A schematic written as drawn made the mirror's benches
  lose operating points.
- LVS merges parallel devices, so it would also pass a layout whose
  fingers were split otherwise, as long as the totals agree within 1 %.
- LVS does not show that a guard ring is closed, as for every primitive.
- Wide-metal spacing rules and LU.b are not measured by an own script.
- Antenna rules are not run.
