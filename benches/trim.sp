trim: gain of the mirror against the trim code at 10 nA
* ------------------------------------------------------------------------
* benches/trim.sp
* Mirror fixture for the trim sweep and search
* ------------------------------------------------------------------------

* benches/trim.tcl writes trim_header.sp (signoff's header and netlist) and
* trim_nodeset.inc into the run folder beside this deck and drives ngspice
* through a pipe, so the deck holds no control section.
.include trim_header.sp

.param vdd=3.3

* Iin = 10 nA and VG2C = VC, as the fixture starts; code 32
.include mirror_fixture.inc

* every node of the sample's own operating point at code 32, or none
.include trim_nodeset.inc

.end
