* ------------------------------------------------------------------------
* tests/cases/mirror_standin.sp
* Behavioural mirror with a known gain law
* ------------------------------------------------------------------------

* A(Iin) = exp((V(VG2C) - V(IN))/sb_nut) (1 + sb_nonlin ln(Iin/sb_iref)),
* capped where Io reaches sb_imax. The loop holds IN at
* VC + sb_vos + sb_wander ln(Iin/sb_iref). The supply takes
* sb_isup + sb_kin Iin + sb_kg (V(VG2C) - V(VC)) from VDD, and IBIAS sinks
* its current into 1 Mohm.
.param sb_nut=0.035 sb_vt=0.5 sb_i0=100n sb_iref=10n
.param sb_nonlin=1e-3 sb_imax=1
.param sb_vos=2.5m sb_wander=0
.param sb_isup=3u sb_kin=0 sb_kg=0
.param sb_av=1e6 sb_s0=0.7

.subckt mirror VDD VSS IN OUT VC VG2C IBIAS SO S T0 T1 T2 T3 T4 T5

* ---- amplifier --------------------------------------------------------------
* inverting from IN to SO, offset referred to its input
* The wander reads ln(Iin/sb_iref) off the input device's voltage, because
* a logarithm of its current inside the loop stalls Newton.
Bvos  VCOFF VC   V = {sb_vos} + {sb_wander}*((v(IN1) - v(S) - {sb_vt})/{sb_nut} - ln({sb_iref}/{sb_i0}))
Eota  SO    SOFF VCOFF IN {sb_av}
Vsoff SOFF  VSS  dc {sb_s0}

* ---- input and output devices -----------------------------------------------
* The input device is written as V(IN) - V(S) against its current, because
* an exponential current there sends Newton off to megavolts.
Vm1   IN  IN1 dc 0
Bm1   IN1 S V = {sb_vt} + {sb_nut}*ln(max(i(Vm1), 1e-20)/{sb_i0})
Bm2   OUT S I = min({sb_i0}*exp((v(VG2C) - v(S) - {sb_vt})/{sb_nut})*(1 + {sb_nonlin}*ln(max(i(Vm1), 1e-20)/{sb_iref})), {sb_imax})

* ---- supply and bias --------------------------------------------------------
Bdd   VDD VSS I = {sb_isup} + {sb_kin}*i(Vm1) + {sb_kg}*(v(VG2C) - v(VC))
Rbias IBIAS VSS 1meg

* ---- nodes that the fixture's node sets name ---------------------------------
* The real mirror has G and the first stage's inner nodes; here each is a
* node alone on 1 TOhm, so that a node set on it is not refused.
Rgnode G VSS 1e12
x_ota VSS standin_ota_nodes
.ends
.subckt standin_ota_nodes VSS
Rts  TS  VSS 1e12
Rpb  PB  VSS 1e12
Rvbn VBN VSS 1e12
Rvbp VBP VSS 1e12
Rx1  X1  VSS 1e12
Ra1  A1  VSS 1e12
Ra2  A2  VSS 1e12
Ry1  Y1  VSS 1e12
Ry2  Y2  VSS 1e12
.ends
