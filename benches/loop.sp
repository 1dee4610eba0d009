loop: phase margin of mirror by a Tian probe between SO and S
* ------------------------------------------------------------------------
* benches/loop.sp
* Phase margin of mirror at one Iin and gain
* ------------------------------------------------------------------------

* defaults for a run by hand
* signoff supplies the models, .temp and vdd, and the row's iin and gain.
.param vdd=3.3
.param iin=1e-9
.param gain=1.0
.param fstart=1e-5
.param fstop=1e8
.param points=50
.param hand=0

* ---- supplies and references ------------------------------------------------
Vdd   VDD   0 dc {vdd}
Vss   VSS   0 dc 0
Vc    VC    0 dc 1.2
Vout  OUT   0 dc 1.2
Vg2c  VG2C  0 dc 1.2
Ib    VDD   IBIAS dc 1u

* ---- trim code 32 -----------------------------------------------------------
VT0   T0    0 dc 0
VT1   T1    0 dc 0
VT2   T2    0 dc 0
VT3   T3    0 dc 0
VT4   T4    0 dc 0
VT5   T5    0 dc {vdd}

* ---- input ------------------------------------------------------------------
Iin   0 IN dc {iin}
Cin   IN VSS 1p

* ---- probe and cell ---------------------------------------------------------
* SO drives the loop, S senses it
Xprobe SO S loop_probe
Xdut  VDD VSS IN OUT VC VG2C IBIAS SO S T0 T1 T2 T3 T4 T5 mirror

* ---- parameters for the control section -------------------------------------
Vpgain   PGAIN   0 dc {gain}
Vpiin    PIIN    0 dc {iin}
Vpfstart PFSTART 0 dc {fstart}
Vpfstop  PFSTOP  0 dc {fstop}
Vppoints PPOINTS 0 dc {points}
Vphand   PHAND   0 dc {hand}

.nodeset v(IN)=1.2

.control
set num_threads=1
set noaskquit
setplot new
set work = $curplot
let point_gain = @vpgain[dc]
let point_iin = @vpiin[dc]
let point_vc = 1.2
set point_join = v.xprobe.vs#branch
if point_gain > 0
  echo "loop: gain" $&point_gain
else
  echo "Error: loop: the gain must be positive"
  quit 1
end
.endc

.include mirror_point.inc

.control
setplot $work
let vg2c_v = point_vg2c
let gain_set = point_a
set numdgt = 10
print vg2c_v
print gain_set
let fstart = @vpfstart[dc]
let fstop = @vpfstop[dc]
let points = @vppoints[dc]
set probe = xprobe
set probe_fstart = $&fstart
set probe_fstop = $&fstop
set probe_points = $&points
.endc

.include loop_probe.inc

* ---- IN pole ----------------------------------------------------------------
* Read where the phase has fallen 45 degrees past the first stage's 90. A
* sweep that never gets there leaves the figure out and voids nothing,
* since the margin does not depend on it.
.control
let inp_k = 0
let inp_found = 0
while inp_k < probe_n - 1
  if loop_ph[inp_k] > -135 & loop_ph[inp_k + 1] <= -135
    let inp_found = 1
    break
  end
  let inp_k = inp_k + 1
end
if inp_found = 1
  let inp_xa = probe_lnf[inp_k]
  let inp_xb = probe_lnf[inp_k + 1]
  let inp_pa = loop_ph[inp_k]
  let inp_pb = loop_ph[inp_k + 1]
  let f135_hz = exp(inp_xa + (inp_xb - inp_xa)*(-135 - inp_pa)/(inp_pb - inp_pa))
  set numdgt = 10
  print f135_hz
else
  echo "loop: the phase does not reach -135 degrees in the sweep, no f135_hz"
end
.endc

* ---- operating point for the hand check -------------------------------------
* Only with hand=1: the device names hold on the schematic alone, and an
* unknown name would void the row's run. Values are those of the AC
* analysis' own operating point.
.control
let hand_on = @vphand[dc]
if hand_on > 0
  * core
  let op_m1_id    = @n.xdut.x_core.xm1.nsg13_hv_nmos[ids]
  let op_m1_gm    = @n.xdut.x_core.xm1.nsg13_hv_nmos[gm]
  let op_m1_gmb   = @n.xdut.x_core.xm1.nsg13_hv_nmos[gmb]
  let op_m1_gds   = @n.xdut.x_core.xm1.nsg13_hv_nmos[gds]
  let op_m1_cgg   = @n.xdut.x_core.xm1.nsg13_hv_nmos[cgg]
  let op_m1_cgsol = @n.xdut.x_core.xm1.nsg13_hv_nmos[cgsol]
  let op_m1_cjd   = @n.xdut.x_core.xm1.nsg13_hv_nmos[cjd]
  let op_m1_cjs   = @n.xdut.x_core.xm1.nsg13_hv_nmos[cjs]
  let op_m2_id    = @n.xdut.x_core.xm2.nsg13_hv_nmos[ids]
  let op_m2_gm    = @n.xdut.x_core.xm2.nsg13_hv_nmos[gm]
  let op_m2_gmb   = @n.xdut.x_core.xm2.nsg13_hv_nmos[gmb]
  let op_m2_gds   = @n.xdut.x_core.xm2.nsg13_hv_nmos[gds]
  let op_m2_cgs   = @n.xdut.x_core.xm2.nsg13_hv_nmos[cgs]
  let op_m2_cgsol = @n.xdut.x_core.xm2.nsg13_hv_nmos[cgsol]
  let op_m2_cjs   = @n.xdut.x_core.xm2.nsg13_hv_nmos[cjs]
  let op_mk_id    = @n.xdut.x_core.xmk.nsg13_hv_nmos[ids]
  let op_mk_gm    = @n.xdut.x_core.xmk.nsg13_hv_nmos[gm]
  let op_mk_gmb   = @n.xdut.x_core.xmk.nsg13_hv_nmos[gmb]
  let op_mk_gds   = @n.xdut.x_core.xmk.nsg13_hv_nmos[gds]
  let op_mk_cgs   = @n.xdut.x_core.xmk.nsg13_hv_nmos[cgs]
  let op_mk_cgsol = @n.xdut.x_core.xmk.nsg13_hv_nmos[cgsol]
  let op_mk_cjs   = @n.xdut.x_core.xmk.nsg13_hv_nmos[cjs]
  let op_md_cgs   = @n.xdut.x_core.xmdum.nsg13_hv_nmos[cgs]
  let op_md_cgd   = @n.xdut.x_core.xmdum.nsg13_hv_nmos[cgd]
  let op_md_cgsol = @n.xdut.x_core.xmdum.nsg13_hv_nmos[cgsol]
  let op_md_cgdol = @n.xdut.x_core.xmdum.nsg13_hv_nmos[cgdol]
  let op_md_cjs   = @n.xdut.x_core.xmdum.nsg13_hv_nmos[cjs]
  let op_md_cjd   = @n.xdut.x_core.xmdum.nsg13_hv_nmos[cjd]
  * first stage and Mo
  let op_mp1_gm    = @n.xdut.x_ota.xmp1.nsg13_hv_pmos[gm]
  let op_mp1_cgg   = @n.xdut.x_ota.xmp1.nsg13_hv_pmos[cgg]
  let op_mp1_cgsol = @n.xdut.x_ota.xmp1.nsg13_hv_pmos[cgsol]
  let op_mp1_cgdol = @n.xdut.x_ota.xmp1.nsg13_hv_pmos[cgdol]
  let op_mp2_gds   = @n.xdut.x_ota.xmp2.nsg13_hv_pmos[gds]
  let op_mp4_gm    = @n.xdut.x_ota.xmp4.nsg13_hv_pmos[gm]
  let op_mp4_gmb   = @n.xdut.x_ota.xmp4.nsg13_hv_pmos[gmb]
  let op_mp4_gds   = @n.xdut.x_ota.xmp4.nsg13_hv_pmos[gds]
  let op_mp4_cjd   = @n.xdut.x_ota.xmp4.nsg13_hv_pmos[cjd]
  let op_mp4_cgdol = @n.xdut.x_ota.xmp4.nsg13_hv_pmos[cgdol]
  let op_mn2_gds   = @n.xdut.x_ota.xmn2.nsg13_hv_nmos[gds]
  let op_mn4_gm    = @n.xdut.x_ota.xmn4.nsg13_hv_nmos[gm]
  let op_mn4_gmb   = @n.xdut.x_ota.xmn4.nsg13_hv_nmos[gmb]
  let op_mn4_gds   = @n.xdut.x_ota.xmn4.nsg13_hv_nmos[gds]
  let op_mn4_cjd   = @n.xdut.x_ota.xmn4.nsg13_hv_nmos[cjd]
  let op_mn4_cgdol = @n.xdut.x_ota.xmn4.nsg13_hv_nmos[cgdol]
  let op_mo_id     = @n.xdut.x_ota.xmo.nsg13_hv_nmos[ids]
  let op_mo_gm     = @n.xdut.x_ota.xmo.nsg13_hv_nmos[gm]
  let op_mo_gds    = @n.xdut.x_ota.xmo.nsg13_hv_nmos[gds]
  let op_mo_cgg    = @n.xdut.x_ota.xmo.nsg13_hv_nmos[cgg]
  let op_mo_cgsol  = @n.xdut.x_ota.xmo.nsg13_hv_nmos[cgsol]
  let op_mo_cgdol  = @n.xdut.x_ota.xmo.nsg13_hv_nmos[cgdol]
  let op_mo_cjd    = @n.xdut.x_ota.xmo.nsg13_hv_nmos[cjd]
  let op_cg        = @c.xdut.x_ota.xcg.c1[capacitance]
  * clamp
  let op_mcl_cgs   = @n.xdut.xmcl.nsg13_hv_pmos[cgs]
  let op_mcl_cgsol = @n.xdut.xmcl.nsg13_hv_pmos[cgsol]
  let op_mcl_cjs   = @n.xdut.xmcl.nsg13_hv_pmos[cjs]
  set numdgt = 10
  print op_m1_id op_m1_gm op_m1_gmb op_m1_gds op_m1_cgg op_m1_cgsol op_m1_cjd op_m1_cjs
  print op_m2_id op_m2_gm op_m2_gmb op_m2_gds op_m2_cgs op_m2_cgsol op_m2_cjs
  print op_mk_id op_mk_gm op_mk_gmb op_mk_gds op_mk_cgs op_mk_cgsol op_mk_cjs
  print op_md_cgs op_md_cgd op_md_cgsol op_md_cgdol op_md_cjs op_md_cjd
  print op_mp1_gm op_mp1_cgg op_mp1_cgsol op_mp1_cgdol op_mp2_gds
  print op_mp4_gm op_mp4_gmb op_mp4_gds op_mp4_cjd op_mp4_cgdol
  print op_mn2_gds op_mn4_gm op_mn4_gmb op_mn4_gds op_mn4_cjd op_mn4_cgdol
  print op_mo_id op_mo_gm op_mo_gds op_mo_cgg op_mo_cgsol op_mo_cgdol op_mo_cjd op_cg
  print op_mcl_cgs op_mcl_cgsol op_mcl_cjs
end
.endc

.end
