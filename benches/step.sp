step: peak V(IN) and dip of Io of mirror for Iin steps and at power-up
* ------------------------------------------------------------------------
* benches/step.sp
* Input steps and power-up of mirror
* ------------------------------------------------------------------------

* defaults for a run by hand
* signoff supplies the models, .temp and vdd, and the row's case.
* case 1: Iin 10 nA to 100 nA, case 2: 1 nA to 1 uA, case 3: VDD, T5 and
* the bias current ramp from 0 in tramp, from the op at VDD = 0 in which
* iup already flows. VG2C is set for the gain at the lower Iin. The
* transient starts at VG2C = VC, the cold start that the search checked,
* and VG2C ramps to its value by tpre, so that the step at tdel starts
* from the searched point (a cold op at that VG2C can be a false one).
.param vdd=3.3
.param case=1
.param gain=1.0
.param iup=1e-6
.param tpre=1m
.param tdel=6m
.param trise=1n
.param tramp=100u
.param tstop=26m
.param steps=2600

* Tolerances of the common fixture. At ngspice's defaults the op and the
* transient differ by 0.9 % in Io at 0.1 nA and 85 C, and the clamp's
* plateau overshoots by up to 26 mV. Gear integration, because the
* trapezoidal rule leaves Io ringing by up to 60 pA after the edge, which
* the dip would read.
.options reltol=1e-5 abstol=1e-15 vntol=1e-8 gmin=1e-15 method=gear

* ---- supplies and references ------------------------------------------------
Vdd   VDD   0 dc {vdd} pwl(0 {case == 3 ? 0 : vdd} {tramp} {vdd})
Vss   VSS   0 dc 0
Vc    VC    0 dc 1.2
Vout  OUT   0 dc 1.2
Vg2c  VG2C  0 dc 1.2 pwl(0 1.2 {tpre} 1.2)
Ib    VDD   IBIAS dc 1u pwl(0 {case == 3 ? 0 : 1u} {tramp} 1u)

* ---- trim code 32 -----------------------------------------------------------
VT0   T0    0 dc 0
VT1   T1    0 dc 0
VT2   T2    0 dc 0
VT3   T3    0 dc 0
VT4   T4    0 dc 0
VT5   T5    0 dc {vdd} pwl(0 {case == 3 ? 0 : vdd} {tramp} {vdd})

* ---- input ------------------------------------------------------------------
Iin   0 IN dc {case == 1 ? 1e-8 : case == 2 ? 1e-9 : iup}
+ pulse({case == 1 ? 1e-8 : case == 2 ? 1e-9 : iup} {case == 1 ? 1e-7 : case == 2 ? 1e-6 : iup}
+ {tdel} {trise} {trise} 1e3 2e3)
Cin   IN VSS 1p

* ---- cell -------------------------------------------------------------------
Vjoin S SO dc 0
Xdut  VDD VSS IN OUT VC VG2C IBIAS SO S T0 T1 T2 T3 T4 T5 mirror

* ---- parameters for the control section -------------------------------------
Vpcase  PCASE  0 dc {case}
Vpgain  PGAIN  0 dc {gain}
Vplow   PLOW   0 dc {case == 1 ? 1e-8 : case == 2 ? 1e-9 : iup}
Vphigh  PHIGH  0 dc {case == 1 ? 1e-7 : case == 2 ? 1e-6 : iup}
Vptstop PTSTOP 0 dc {tstop}
Vpsteps PSTEPS 0 dc {steps}
Vptpre  PTPRE  0 dc {tpre}
Vptdel  PTDEL  0 dc {tdel}

.nodeset v(IN)=1.2

.control
set num_threads=1
set noaskquit
setplot new
set work = $curplot
let step_case = floor(@vpcase[dc] + 0.5)
let case_off = abs(@vpcase[dc] - step_case)
let ilow = @vplow[dc]
let ihigh = @vphigh[dc]
let point_gain = @vpgain[dc]
let point_iin = ilow
let point_vc = 1.2
set point_join = vjoin#branch
if step_case >= 1 & step_case <= 3 & case_off < 1e-6 & point_gain > 0
  echo "step: case" $&step_case
else
  echo "Error: step: case must be 1, 2 or 3 and the gain positive"
  quit 1
end
.endc

* ---- points at the lower and the upper Iin ----------------------------------
.include mirror_point.inc

.control
setplot $work
let io_start = point_io
let vin_start = point_vin
let point_gain = 0
let point_iin = ihigh
.endc

.include mirror_point.inc

.control
setplot $work
let io_end = point_io
alter iin dc = ilow

* ---- VG2C ramp --------------------------------------------------------------
let vg2c_v = point_vg2c
let tpre = @vptpre[dc]
let tdel = @vptdel[dc]
if step_case = 3
  alter vg2c dc = vg2c_v
  alter @vg2c[pwl] = [ 0 $&vg2c_v 1 $&vg2c_v ]
else
  alter vg2c dc = point_vc
  alter @vg2c[pwl] = [ 0 $&point_vc $&tpre $&vg2c_v ]
end

* ---- transient --------------------------------------------------------------
let tstop = @vptstop[dc]
let tmax = tstop/@vpsteps[dc]
set tstop = $&tstop
set tmax = $&tmax
tran $tmax $tstop 0 $tmax
set tran = $curplot
setplot $work
let tn = length({$tran}.time)
let t_end = {$tran}.time[tn - 1]
let io_t = -{$tran}.vout#branch
let vin_t = {$tran}.in

* ---- checks of the run ------------------------------------------------------
if t_end >= tstop*(1 - 1e-9)
  echo "step: the transient reached" $&t_end "s"
else
  echo "Error: step: the transient stopped at" $&t_end "s, before its end"
  quit 1
end
if step_case < 3
  let time_t = {$tran}.time
  let tk = mean(time_t lt tdel)*tn - 1
  let vin_pre = vin_t[tk]
  let io_pre = io_t[tk]
  if abs(vin_pre - vin_start) <= 1e-3 & abs(io_pre/io_start - 1) <= 1e-3
    echo "step: the step starts at the checked point"
  else
    echo "Error: step: at the step, V(IN)" $&vin_pre "V and Io" $&io_pre "A are not the checked point's"
    quit 1
  end
end
let io_last = io_t[tn - 1]
let vin_last = vin_t[tn - 1]
if abs(io_last/io_end - 1) <= 0.01 & abs(vin_last - point_vc) <= 0.05
  echo "step: Io at the end" $&io_last "A"
else
  echo "Error: step: Io has not settled within 1 % of" $&io_end "A by the end (" $&io_last "A)"
  quit 1
end

* ---- figures ----------------------------------------------------------------
* from the step on, or the whole power-up
if step_case < 3
  let vin_after = vin_t[tk,tn - 1]
  let io_after = io_t[tk,tn - 1]
else
  let vin_after = vin_t
end
let vin_peak_v = vecmax(vin_after)
set numdgt = 10
print vin_peak_v
if step_case < 3
  let io_dip_pct = 100*(io_start - vecmin(io_after))/io_start
  if io_dip_pct < 0
    let io_dip_pct = 0
  end
  print io_dip_pct
end
.endc

.end
