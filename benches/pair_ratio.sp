* pair_ratio: idm_5x1_ring as a simple 1:1 mirror at 100 nA
*
* A is the diode (GA = DA), B copies it (GB = GA). The common source S sits
* 0.7 V above the substrate, the mirror's working source height
* (architecture 3.2), where the slope factor is the one the mirror sees.
* B's drain follows A's drain through an ideal unity VCVS, so VDS is equal
* and any systematic ratio error is the layout's or the netlist's.
* Prints ia, ib (A), err_pct = 100 (ib/ia - 1) (signed, %), abs_err_pct,
* and the diode's slope nut_mv = dVG/d(ln I) and n_slope = nut/UT.
* signoff supplies the models, .temp, the mismatch seed and {vdd}; the
* defaults below only let the deck be run by hand.

.param vdd=3.3
.param iref=100n
.param vsh=0.7

* supplies: the reference current comes from vdd; VSS is the ground
Vdd vdd 0 {vdd}
Vs s 0 {vsh}

* A as a diode: the reference into the gate node g, A's drain current
* read through a 0 V meter so that gate leakage does not count as I_A
Iref vdd g {iref}
Vma g da 0

* B: gate on g, drain held at V(DA) by an ideal follower, I_B read
* through a 0 V meter
Eb dbf 0 da 0 1
Vmb dbf db 0

*    VSS S GA DA GB DB
Xdut 0   s g  da g  db idm_5x1_ring

* the circuit temperature as a voltage (kelvin), for UT = kT/q
Btk tk 0 V = temper + 273.15

.control
op
let ia = i(vma)
let ib = i(vmb)
let err_pct = 100 * (ib / ia - 1)
let abs_err_pct = abs(err_pct)
print ia ib err_pct abs_err_pct

* slope factor at this bias: the diode's gate voltage at iref e^(+-0.1),
* n = (dVG / d ln I) / UT with S fixed, so dVG = dVGS. Each op makes a
* new plot, so the numbers carried across are shell variables.
let ut = 8.617333262e-5 * v(tk)
set ut = $&ut
let ihi = @iref[dc] * exp(0.1)
let ilo = @iref[dc] * exp(-0.1)
set ihi = $&ihi
set ilo = $&ilo
alter @iref[dc] = $ihi
op
set vghi = $&v(g)
alter @iref[dc] = $ilo
op
let nut_mv = 1000 * ($vghi - v(g)) / 0.2
let n_slope = ($vghi - v(g)) / 0.2 / $ut
print nut_mv n_slope
.endc
.end
