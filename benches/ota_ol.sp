ota_ol: first-stage open-loop gain and offset of mirror_ota at an operating point of the mirror
* ------------------------------------------------------------------------
* benches/ota_ol.sp
* First-stage open-loop gain of mirror_ota
* ------------------------------------------------------------------------

* The parameters iin and gain choose the mirror's operating point and vdd
* is the supply. None has a default, so a run that lacks one fails.

* abstol is 1e-6 of the least current (Iin = 1 nA). gmin stays below the
* output conductance at G, about 1e-12 S at a few nA in the first stage.
.options reltol=1e-5 abstol=1e-15 vntol=1e-8 gmin=1e-15

* A 1e14 Ohm shunt on every node: on the extracted mirror_ota two points of
* the row found no operating point without it (tt, 27 C and ss, -40 C,
* gain 30). It draws 12 fA at 1.2 V.
.options rshunt=1e14

* ---- supplies and bias ------------------------------------------------------
Vdd   VDD  0 dc {vdd}
Vss   VSS  0 dc 0
Vc    VC   0 dc 1.2
Ib    VDD  IBIAS dc 1u

* ---- the mirror's operating point -------------------------------------------
* mirror_core with an ideal amplifier that holds its IN at VC, as the OTA
* does in the mirror. S then sits one VGS of M1 below VC whatever M2
* carries, so V(S) and the keeper's current IK do not depend on the gain,
* and Mo sinks Iin (1 + gain) + IK. M2 runs at VG2 = VC here.
Iinm  0    MIN  dc {iin}
Voutm MOUT 0 dc 1.2
Vg2m  MVG2 0 dc 1.2
Vddk  VDDK 0 dc {vdd}
Eamp  MS   SOFF VC MIN 1e3
Voff  SOFF 0 dc 0.7
Xcore MIN MOUT MVG2 VC VDDK MS VSS mirror_core

* ---- servo on IN ------------------------------------------------------------
* The servo moves IN until Mo sinks the current of Vpimo with its drain at
* V(SO) = V(S), so G sits at its level for the point. Above about 1e-8 Hz
* the inductor opens and the capacitor holds INL, so the AC sweep sees the
* open loop. The servo's swing is limited to 50 mV, because with a linear
* servo the operating point failed at 1 uA and settled on a false solution
* at 85 C.
Vso   SO   0 dc 0.7
Vpimo PIMO 0 dc {iin*(2 + gain)}
Bfb   FB   0 V = 1.2 + 0.05*tanh(1000*(i(Vso) + v(PIMO))/v(PIMO))
Lsv   FB   INL 1e12
Csv   INL  0 1e6
Vac   IN   INL dc 0 ac 1
Xota  VDD VSS IN VC IBIAS G SO mirror_ota

* ---- parameters for the control section -------------------------------------
* The device probes need the schematic's instance names, which extraction
* renumbers, so they run only with probe = 1 (the hand check's runs).
.param probe=0
Vpiin   PIIN   0 dc {iin}
Vpgain  PGAIN  0 dc {gain}
Vpprobe PPROBE 0 dc {probe}

.nodeset v(G)=0.5 v(IN)=1.2 v(MIN)=1.2 v(MS)=0.7

.control
set num_threads=1
set noaskquit
setplot new
set work = $curplot
let fails = 0

* ---- limits -----------------------------------------------------------------
* A point that misses one of these is a false solution of the servo or the
* ideal loop, not a figure. The window for G is the first stage's output
* swing taken wide (Y2 sits at 0.08 to 0.12 V and A2 at 1.8 to 2.1 V over
* the rows' points), so that a point near an edge that loses gain is read
* as a low figure rather than voided.
let tol_imo = 1e-3
let tol_in = 10e-3
let vg_low = 0.1
let vg_high = 2.0

* ---- inputs -----------------------------------------------------------------
let iin = @vpiin[dc]
let gain = @vpgain[dc]
let probe = @vpprobe[dc]
if iin <= 0 | gain <= 0
  echo "Error: ota_ol needs iin and gain above 0, got" $&iin "and" $&gain
  quit 1
end

* ---- the mirror's point -----------------------------------------------------
op
set last = $curplot
setplot $work
let vs = {$last}.ms
let ik = -{$last}.vddk#branch
destroy $last
* With a gain of 1e3 the ideal loop keeps IN within 0.7 mV of VC while S
* lies between VSS and VC. At 1e5 the op failed with the extracted
* mirror_core at 12 of the 36 points.
if vs <= 0 | vs >= 1.2 | ik <= 0
  echo "Error: ota_ol: the ideal loop does not hold mirror_core at its point (S" $&vs "V, IK" $&ik "A)"
  quit 1
end
let imo = iin*(1 + gain) + ik
let k_keeper = ik/iin

* ---- the OTA at the point ---------------------------------------------------
alter Vso dc = vs
alter Vpimo dc = imo
op
set last = $curplot
setplot $work
let vg = {$last}.g
let vos = {$last}.in - {$last}.vc
let imo_got = -{$last}.vso#branch
let idd = -{$last}.vdd#branch
let vy2 = {$last}.xota.y2
let va2 = {$last}.xota.a2
let vts = {$last}.xota.ts
destroy $last

* small-signal values of the input, cascode and load devices, and the
* drain junctions on G, whose conductance is not in gds
if probe > 0
  let gm_p1 = @n.xota.xmp1.nsg13_hv_pmos[gm]
  let gm_p2 = @n.xota.xmp2.nsg13_hv_pmos[gm]
  let gds_p2 = @n.xota.xmp2.nsg13_hv_pmos[gds]
  let id_p2 = abs(@n.xota.xmp2.nsg13_hv_pmos[ids])
  let gm_p4 = @n.xota.xmp4.nsg13_hv_pmos[gm]
  let gmb_p4 = @n.xota.xmp4.nsg13_hv_pmos[gmb]
  let gds_p4 = @n.xota.xmp4.nsg13_hv_pmos[gds]
  let gm_n4 = @n.xota.xmn4.nsg13_hv_nmos[gm]
  let gmb_n4 = @n.xota.xmn4.nsg13_hv_nmos[gmb]
  let gds_n4 = @n.xota.xmn4.nsg13_hv_nmos[gds]
  let gds_n2 = @n.xota.xmn2.nsg13_hv_nmos[gds]
  let gjd_p4 = abs(@n.xota.xmp4.nsg13_hv_pmos[gjd])
  let gjd_n4 = abs(@n.xota.xmn4.nsg13_hv_nmos[gjd])
end

* ---- false solutions --------------------------------------------------------
if abs(imo_got/imo - 1) > tol_imo
  echo "Error: ota_ol: Mo sinks" $&imo_got "A, not" $&imo "A: the servo does not hold the point"
  let fails = fails + 1
end
if abs(vos) > tol_in
  echo "Error: ota_ol: IN is" $&vos "V from VC, past" $&tol_in "V: not the OTA's operating point"
  let fails = fails + 1
end
if vg < vg_low | vg > vg_high
  echo "Error: ota_ol: G is at" $&vg "V, outside" $&vg_low "to" $&vg_high "V: not the first stage's operating point"
  let fails = fails + 1
end
if fails > 0
  quit 1
end

* ---- open loop --------------------------------------------------------------
ac dec 20 1e-4 1e4
set last = $curplot
let a = mag(v(g)/v(in))
let a1_db = 20*log10(a[0])
let f_unity = -1
meas ac f_unity when a=1 fall=1
setplot $work
let a1_db = {$last}.a1_db
let fu_hz = {$last}.f_unity
let gma_cg = 2*pi*fu_hz
destroy $last

* ---- results ----------------------------------------------------------------
let vos_mv = 1e3*vos
set numdgt=6
print iin gain imo vs k_keeper
print imo_got vg vy2 va2 vts idd
if probe > 0
  print gm_p1 gm_p2 gds_p2 id_p2 gm_p4 gmb_p4 gds_p4 gm_n4 gmb_n4 gds_n4 gds_n2
  print gjd_p4 gjd_n4
end
print vos_mv a1_db fu_hz gma_cg
.endc

.end
