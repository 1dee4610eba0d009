* ------------------------------------------------------------------------
* tests/cases/ota_ol_core.sp
* Behavioural mirror_core for the ota_ol bench
* ------------------------------------------------------------------------

* The test gives every parameter. M1 holds V(IN) - V(S) = sc_vt +
* sc_nut ln(I1/sc_i0), M2 carries sc_i0 exp((V(VG2) - V(S) - sc_vt)/sc_nut)
* and the keeper takes sc_k I1 from VDD into S.
.subckt mirror_core IN OUT VG2 VC VDD S VSS

* ---- M1 ---------------------------------------------------------------------
* written as a voltage against its current, because an exponential current
* sends Newton far off
Vm1   IN  IN1 dc 0
Bm1   IN1 S   V = {sc_vt} + {sc_nut}*ln(max(i(Vm1), 1e-20)/{sc_i0})

* ---- M2 and the keeper ------------------------------------------------------
Bm2   OUT S   I = {sc_i0}*exp((v(VG2) - v(S) - {sc_vt})/{sc_nut})
Bmk   VDD S   I = {sc_k}*i(Vm1)

.ends
