* ------------------------------------------------------------------------
* benches/mirror_fixture.inc
* Common test fixture of the mirror's benches
* ------------------------------------------------------------------------

* Tolerances sit far below the figures: abstol is 1e-5 of the smallest Io
* (0.1 nA at gain 0.1), and gmin stays below the drains' own leakage. At
* reltol 1e-6 Newton stalls at some points and the op fallback fails.
.options reltol=1e-5 abstol=1e-15 vntol=1e-8 gmin=1e-15

* ---- supplies and references ------------------------------------------------
* Ib is fed from VDD, so I(Vdd) holds the bias current taken in.
Vdd   VDD  0   dc {vdd}
Vss   VSS  0   dc 0
Vc    VC   0   dc 1.2
Vout  OUT  0   dc 1.2
Ib    VDD  IBIAS dc 1u

* ---- sweep path -------------------------------------------------------------
* Every sweep steps T from 0 to N in unit steps, along which VG2C and
* log10(Iin) each move from their A value to their B value, so each point
* starts from the one before. The ends are set by alter at full precision;
* the dc command's own arguments would pass through six digits.
Vt    T    0   dc 0
Vtn   TN   0   dc 1
Vg2a  G2A  0   dc 1.2
Vg2b  G2B  0   dc 1.2
Vlga  LGA  0   dc -8
Vlgb  LGB  0   dc -8
Bg2   VG2C 0   V = v(G2A) + (v(G2B) - v(G2A))*v(T)/v(TN)
Blg   LG   0   V = v(LGA) + (v(LGB) - v(LGA))*v(T)/v(TN)

* ---- input ------------------------------------------------------------------
* ideal current into IN, the sensor's 1 pF beside it
Bin   0    IN  I = exp(2.302585092994046*v(LG))
Cin   IN   VSS 1p

* ---- cell -------------------------------------------------------------------
* SO and S joined, trim code 32 (T5 high)
Xdut  VDD VSS IN OUT VC VG2C IBIAS S S VSS VSS VSS VSS VSS VDD mirror

* near the working point, away from the false one at IN low
.nodeset v(IN)=1.2 v(S)=0.7

* A first guess for the first stage's nodes, from the operating point at
* ss, -40 C. Without it the operating point at ss, -40 C was lost in
* every bench once the schematic held the layout's dummies, and removing
* any one group of them brought it back.
.nodeset v(Xdut.G)=0.6 v(Xdut.x_ota.TS)=2.2 v(Xdut.x_ota.PB)=2.55 v(Xdut.x_ota.VBN)=0.6
.nodeset v(Xdut.x_ota.VBP)=1.0 v(Xdut.x_ota.X1)=0.5 v(Xdut.x_ota.A1)=2.1 v(Xdut.x_ota.A2)=2.1
.nodeset v(Xdut.x_ota.Y1)=0.08 v(Xdut.x_ota.Y2)=0.08 v(IBIAS)=0.65
