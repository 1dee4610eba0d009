# Trim ladder and tap selector schematics

## 1. Design

`trim_ladder` is the schematic of the 64-unit rppd ladder of the mirror.
It holds the devices of the layout primitive's netlist for
`rpl_64_1x1285` (*rppd ladder rppd_ladder*, sections 1 and 4), one for
one: 64 rppd units of 1.0/1.285 um in series from T0 to T64 (XR0 to
XR63), a dummy with both ends on T0 (XRDL) and one with both ends on T64
(XRDR), every body on VSS. The ladder current I_L enters at T64 and leaves
at T0, so that tap Tk stands at VG2C + (k - 32) LSB when T32 is held at
VG2C.

`tap_selector` passes one of its inputs TAP0 to TAP63 to OUT, which drives
M2's gate. It is a binary tree of 126 sg13_hv_nmos switches in six levels.
Level 1 is steered by T0 and joins pairs of neighbouring taps, and level 6
is steered by T5 and joins the two halves at OUT, so code k passes TAPk
with T0 as the least significant bit. At every node the switch from the
even input is gated by the complement of the level's bit and the switch
from the odd input by the bit itself. Six inverters on VDD make the
complements T0B to T5B. The bits are 3.3 V logic. All switch bulks are on
VSS.

The ports of `trim_ladder` are listed in the following table. Their names
and order are those of the layout cell, so that the schematic and the
primitive's netlist compare port for port.

| port | function |
|---|---|
| VSS | substrate, body of every rppd |
| T0 | bottom end, I_L leaves here; left dummy |
| Tk, k = 1 to 63 | junction of units k-1 and k |
| T64 | top end, I_L enters here; right dummy |

The ports of `tap_selector` are listed in the following table, in the
order of its subcircuit.

| port | direction | function |
|---|---|---|
| VDD | supply | 3.3 V, inverters only |
| VSS | supply | ground, switch bulks |
| OUT | output | the selected tap, to M2's gate |
| T0 to T5 | input | trim code, T0 least significant |
| TAP0 to TAP63 | input | ladder taps T0 to T63 |

Both symbols carry their pins at a pitch of 20. The ladder's taps T0 to T64
stand on its right side and the selector's TAP0 to TAP63 on its left side,
in the same order, so that at the mirror's level the two symbols face each
other tap for tap. T64 of the ladder is used only for I_L.

## 2. Sizing

The sizes are listed in the following table.

| device | count | W/L (um) | gate |
|---|---|---|---|
| switch, sg13_hv_nmos | 126 | 1.0/0.45 | Tb or TbB |
| inverter nmos, sg13_hv_nmos | 6 | 1.0/0.45 | Tb |
| inverter pmos, sg13_hv_pmos | 6 | 2.0/0.45 | Tb |

M2's gate draws no DC current, so the on-resistance of the path carries no
current and costs no accuracy. It only sets how fast OUT follows a change
of code. The switches are therefore of the least length of the hv devices
and a width of 1 um. An on switch passes VG2C (about 1.2 V) with 3.3 V on
its gate. Every switch of the selected path then stands at the same
source voltage, so the path is six equal resistances. The bench measured
2.39 kOhm a switch and 14.3 kOhm for the path at tt, 27 C, and 2.73 kOhm
and 16.4 kOhm at ff, 85 C (section 5). With the ladder's own 12.8 kOhm at
the end taps and an assumed 2 pF at M2's gate (400 um2 at about 5 fF/um2,
not simulated), the time constant stays below 60 ns. The trim search
works on operating points, so this time does not enter any row.

An off switch has 0 V on its gate and both of its terminals near VG2C, so
its gate stands about 1.2 V below its source and its channel leakage is far
below the junction leakage of its diffusions. What leaks into the tree is
then the junction leakage of the switches' diffusions and M2's gate
current. It flows into the ladder, whose taps see at most 32 units
(12.8 kOhm) to the held T32, or through the on path to the selected tap.
The bench measured 1.17 pA in all flowing out of the ladder at ff, 85 C
(0.13 pA at tt, 27 C). Through 12.8 kOhm that moves a tap by at most
15 nV, or 4e-5 LSB, and the simulated worst error is 1.1e-5 LSB (section
5). A wider switch would add junction leakage and capacitance at every tap
for no gain, and the error would still stay below 1e-3 LSB even with a
hundred times the leakage.

The inverters carry no static current but their leakage, at most 0.25 nA
from VDD at ff, 85 C. The complement of T0 drives 32 switch gates, for
which a 1.0/0.45 um nmos and a 2.0/0.45 um pmos are ample, because no
timing is asked of the code.

## 3. Generator

Both schematics and both symbols are written by `xschem/gen_trim.tcl`
(tclsh) and committed. Each file says in its first text that it is
generated and by what. The sizes stand in a table at the top of the
generator. The command is

    tclsh xschem/gen_trim.tcl [-dir DIR]

which writes `trim_ladder.sch`, `trim_ladder.sym`, `tap_selector.sch` and
`tap_selector.sym` into DIR (default `xschem/`). Any argument other than
one `-dir` with an existing folder is refused with exit code 2, and then no
file is written, because every file is made before the first is written.
Every device pin carries a net label, which xschem joins without a wire.

`xschem/netlist.sh trim_ladder build/netlist` and `xschem/netlist.sh
tap_selector build/netlist` netlist them. The port lists of both cells run
on over `+` lines in xschem's netlist, so `netlist.sh` joins those lines
before it compares the ports with the symbol.

## 4. Testbench

`benches/trim_select.sp` runs the two schematic netlists with the kit's
models. `benches/trim_select.tcl` writes the run folder (the kit's
`.spiceinit` and a header with the MOS and rppd corner libraries, `.temp`
and the two netlists), runs ngspice and judges the output. The bench holds
ideal elements only, as follows.

- I_L = 1 uA is sourced into T64 and sunk from T0, and T32 is held at
  VG2C = 1.2 V by a voltage source, whose current is then the leakage into
  the ladder.
- T0 to T5 come from behavioural sources that decode the swept code
  (0 to 63) into 0 V and 3.3 V levels, and one `.dc` covers all 64 codes.
  Each bit is taken from the swept source plus half a code. Until commit
  6339e13 the bits were taken from a node that rounded the code, which can
  lie a hair below a whole number, and bit 0 then reads 2 x VDD at an even
  code. The figures below, from before that commit, show no sign of it (the
  selected tap matched its code at every code), and `tests/lib_trim_select.test`
  passes on the mended bench.
- M2's gate is a 400/1 um sg13_hv_nmos (40 fingers) with its drain at
  1.2 V and its source at 0.7 V.
- At code 32 a second `.dc` pulls 0 and 1 nA from OUT, which gives the
  path resistance, and a lone switch at VG2C with 1 uV across it gives the
  resistance of one switch.

The check reads every code's V(OUT) and taps and computes, with
LSB = (V(T64) - V(T0))/64 of the same point, the error
(V(OUT) - V(T32))/LSB - (k - 32) and the selector's own error
(V(OUT) - V(Tk))/LSB. A run passes when the largest error over the 64
codes is 0.01 LSB or less. It is refused when a code is missing or
repeated, a column or a number is missing or garbled, the step is not
positive, or ngspice reports an error or stops before its end marker.

The rppd corner follows the MOS corner as signoff pairs them (tt with typ,
ss with wcs, ff with bcs). The bench uses `reltol = 1e-7`, because the
default lets Newton stop up to about 1 mV from the solution at 1.2 V. At
ff, 85 C one point of the sweep needs ngspice's gmin stepping (after a
"singular matrix" warning at T64), which completes. The solution it gives
is judged like every other point.

## 5. Figures

Run S1 was `taskset -c 3,4,5 tclsh tests/lib_trim_select.test` on commit
07cdfce (ngspice-45, xschem 3.4.7). Commit b7c84cc gave the same figures. The figures are listed in the
following table. The run time is the wall time of one ngspice run, both
sweeps included.

| figure | tt, 27 C | ff, 85 C |
|---|---|---|
| worst error, all codes | 8.6e-7 LSB (code 53) | 1.1e-5 LSB (code 62) |
| worst selector error | 1.8e-7 LSB (code 63) | 2.0e-6 LSB (code 63) |
| mean step (LSB) | 0.40014 mV | 0.36660 mV |
| one switch | 2387.3 Ohm | 2733.2 Ohm |
| path at code 32 | 14324 Ohm | 16400 Ohm |
| leakage out of the ladder | 0.13 pA | 1.17 pA |
| largest current from VDD | 2.9 pA | 0.25 nA |
| ngspice run | 1.5 s | 1.6 s |

The figures are checked as follows. The mean step equals the hand value
of *rppd ladder rppd_ladder* (section 6.2) within 0.1 % at both points.
V(OUT) at code 63 less V(OUT) at code 0 is 63.000 LSB. The path
resistance equals six times the lone switch within 1 %. The worst error
is compared only with the bound of section 2 (leakage times 12.8 kOhm,
4e-5 LSB at ff, 85 C), which it stays under.

## 6. Tests

`tests/lib_trim_select.test` (tclsh, 45 tests) holds the following.

| group | what |
|---|---|
| generator | the committed files equal a fresh run; the first text of each file; five garbled argument lists refused with exit 2 and nothing written; the option parser's message |
| netlists | both netlist through `netlist.sh`; the ladder's ports and its 66 devices (name, nodes, w, l, b, m) equal `rppd_ladder_spice` for `rpl_64_1x1285`; the comparison tells 1.3 um units apart; 126 switches of 1.0/0.45 um and the 6 inverters; for every code, OUT reaches its own tap and no other through the conducting switches |
| check | exact table; 0.0101 LSB fails and 0.0099 LSB passes, also negative; the worst code in both orders of value and of rows; a stuck bit on a synthetic table; a missing, repeated or fractional code, a missing column, a falling ladder, a garbled limit; the table reader on a garbled number, a short row, a repeated name, no rows and a missing file |
| simulation | at tt, 27 C and ff, 85 C: all 64 codes within 0.01 LSB, the step against the hand value, the 63-step span, the path against six switches |
| fault | `tests/faults/bit3_stuck.patch` on a copy of the generator (bit 3 stuck at 0): the copy is generated, netlisted and run at tt, 27 C, and the check fails with 8.00 LSB at a code with bit 3 set |

The whole file ran in 5.5 s in run S1. `taskset -c 3,4,5 bash
tests/run.sh` on commit 07cdfce, after `taskset -c 3,4,5 make layout
netlist`, ended with 628 passed, 0 failed and the 3 listed misses.

## 7. Not checked here

- Only tt at 27 C and ff at 85 C were run, at VG2C = 1.2 V. The tuning
  range moves VG2C by about 0.25 V either way, and ss at -40 C has the
  highest threshold, so the on-resistance there was not measured.
- Mismatch was not run. The switches carry no current, so their mismatch
  does not enter, and the ladder's own INL is held by the rows of the
  ladder primitive.
- Settling of OUT after a change of code was not simulated (section 2 is
  an estimate).
- The cells are not yet in a signoff configuration, and no layout of the
  selector exists.
