* ------------------------------------------------------------------------
* tests/cases/mirror_standin_dyn.sp
* Behavioural mirror with a loop known by hand
* ------------------------------------------------------------------------

* M1 and M2 follow I = is exp(Vgs/nut) and Mo I = imo exp(V(GL)/nuto), so
* every small-signal conductance is a current over its slope. The first
* stage is gma into cg with a1/gma beside it, its output current limited
* to islew by a tanh and scaled by V(VDD)/3.3 (1 while VDD is up). GL follows G
* through one pole at plag. The clamp at IN takes
* iknee ln(1 + exp((V(IN) - V(VC) - vclamp)/nuc)).
.param sd_nut=0.03
.param sd_is=5.8e-17
.param sd_nuto=0.03
.param sd_imo=4.5e-14
.param sd_gma=1e-5
.param sd_cg=10p
.param sd_a1=1e7
.param sd_islew=1e-10
.param sd_plag=1e12
.param sd_vclamp=1.0
.param sd_iknee=1e-7
.param sd_nuc=0.01
.param sd_lsb=0.4m

.subckt mirror VDD VSS IN OUT VC VG2C IBIAS SO S T0 T1 T2 T3 T4 T5

* ---- trim code --------------------------------------------------------------
BVG VG2 VSS V = V(VG2C) + {sd_lsb}*((V(T0) > 0.5*V(VDD) ? 1 : 0) + (V(T1) > 0.5*V(VDD) ? 2 : 0)
+ + (V(T2) > 0.5*V(VDD) ? 4 : 0) + (V(T3) > 0.5*V(VDD) ? 8 : 0) + (V(T4) > 0.5*V(VDD) ? 16 : 0)
+ + (V(T5) > 0.5*V(VDD) ? 32 : 0) - 32)

* ---- core -------------------------------------------------------------------
B1 IN  S I = {sd_is}*exp(min(V(IN) - V(S), 1.5)/{sd_nut})
B2 OUT S I = {sd_is}*exp(min(V(VG2) - V(S), 1.5)/{sd_nut})
* S has no other path to ground where the exponentials are small
RS S VSS 1e13
CS S VSS 10f

* ---- first stage ------------------------------------------------------------
BA VSS G I = {sd_islew}*min(max(V(VDD)/3.3, 0), 1)
+ *tanh({sd_gma}*(V(IN) - V(VC))/{sd_islew})
CG G  VSS {sd_cg}
RG G  VSS {sd_a1/sd_gma}

* ---- lag and output sink ----------------------------------------------------
EL GB VSS G VSS 1
RL GB GL  1
CL GL VSS {1/(6.283185307179586*sd_plag)}
BMO SO VSS I = {sd_imo}*exp(min(max(V(GL), -1), 1.5)/{sd_nuto})

* ---- input clamp ------------------------------------------------------------
BCL IN VSS I = {sd_iknee}*(max(V(IN) - V(VC) - {sd_vclamp}, 0)/{sd_nuc}
+ + ln(1 + exp(-abs(V(IN) - V(VC) - {sd_vclamp})/{sd_nuc})))

* ---- bias input -------------------------------------------------------------
RB IBIAS VSS 500k

* ---- nodes that the fixture's node sets name ---------------------------------
* The first stage's inner nodes of the real mirror, each a node alone on
* 1 TOhm here, so that a node set on it is not refused. G is the stand-in's
* own.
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
