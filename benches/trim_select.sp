trim_select: tap selector on the trim ladder over all 64 codes
* ------------------------------------------------------------------------
* benches/trim_select.sp
* Selected tap against the ladder line, every code
* ------------------------------------------------------------------------

* trim_header.sp holds the corner's .lib lines, .temp and the two
* schematic netlists. benches/trim_select.tcl writes it into the run
* folder beside the kit's .spiceinit.
.include trim_header.sp

* Without a tight reltol the Newton loop may stop up to 1 mV from the
* solution at 1.2 V, which is more than the check's resolution.
.options reltol=1e-7 abstol=1e-15 vntol=1e-10

.param vdd=3.3
.param vg2c=1.2
.param il=1u

* ---- ladder -----------------------------------------------------------------
* I_L into T64 and out of T0, T32 held at VG2C
Vdd  vdd  0    {vdd}
Itop 0    t64  {il}
Ibot t0   0    {il}
Vmid t32  0    {vg2c}
Xlad 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ trim_ladder

* ---- selector ---------------------------------------------------------------
* code bits from the swept code, 3.3 V logic
* Each bit is taken from v(code) + 0.5, which lies half a code away from
* every step of floor(); bits taken from a rounded node flip to 2 x VDD
* wherever Newton leaves that node a hair below a whole number.
Vcode code 0   0
Bn    n    0   V = floor(v(code) + 0.5)
Bb0   b0   0   V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bb1   b1   0   V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bb2   b2   0   V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bb3   b3   0   V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bb4   b4   0   V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bb5   b5   0   V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Xsel vdd 0 out b0 b1 b2 b3 b4 b5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ tap_selector

* ---- M2 and probes ----------------------------------------------------------
* M2's gate on OUT, its drain and source at working levels
Vm2d m2d 0   1.2
Vm2s m2s 0   0.7
XM2  m2d out m2s 0 sg13_hv_nmos w=400u l=1u ng=40 m=1
* a current pulled from OUT for the path resistance, 0 in the sweep
Iprobe out 0 0

* one switch as in the path, for its on-resistance alone
Vone  one  0    {vg2c}
Vonep onep one  1u
XMone onep vdd one 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
option numdgt=12

* ---- every code -------------------------------------------------------------
dc vcode 0 63 1
let code = v(n)
let vout = v(out)
let imid = i(vmid)
let idd = i(vdd)
wrdata trim_codes.txt code vout v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63) v(t64) imid idd

* ---- path resistance at code 32 --------------------------------------------
* T32 is held, so the step of OUT is the six switches alone
alter vcode dc = 32
dc iprobe 0 1n 1n
let r_path_ohm = (v(out)[0] - v(out)[1]) / 1n
let r_one_ohm = 1u / (-i(vonep)[0])
echo "r_path_ohm = $&r_path_ohm"
echo "r_one_ohm = $&r_one_ohm"
echo "trim_select_done = 1"
quit
.endc
.end
