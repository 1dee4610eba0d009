* ------------------------------------------------------------------------
* tests/cases/trim_bench_standin.sp
* Behavioural mirror with a known gain per trim code
* ------------------------------------------------------------------------

* A(code) = sb_sign exp((code - sb_k0) sb_step), where the code is read off
* the bits T0 (least significant) to T5 as V(Tb)/3.3. IN is held at
* VC + sb_vos and S at sb_vs, so Io = A Iin at every code.
.param sb_k0=31.6 sb_step=0.0125 sb_sign=1
.param sb_vos=0 sb_vs=0.7

.subckt mirror VDD VSS IN OUT VC VG2C IBIAS SO S T0 T1 T2 T3 T4 T5

* ---- input ------------------------------------------------------------------
Vm    IN   INM  dc 0
Vos   INM  VC   dc {sb_vos}

* ---- source and loop nodes --------------------------------------------------
* SO is joined to S by the fixture, so S is held once, here.
Vs    S    VSS  dc {sb_vs}
Eg    G    VSS  VC   VSS 1
Evg2  VG2  VSS  VG2C VSS 1

* ---- output -----------------------------------------------------------------
Bo    OUT  VSS  I = {sb_sign}*i(Vm)*exp(((v(T0) + 2*v(T1) + 4*v(T2) + 8*v(T3) + 16*v(T4) + 32*v(T5))/3.3 - {sb_k0})*{sb_step})

* ---- bias -------------------------------------------------------------------
Rbias IBIAS VSS 1meg

.ends
