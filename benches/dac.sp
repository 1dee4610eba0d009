dac: trim_dac at codes 0, 31, 32, 33 and 63, its ladder floating on VG2C
* ------------------------------------------------------------------------
* benches/dac.sp
* Tap voltages, step, INL and selector error of trim_dac
* ------------------------------------------------------------------------

* The selector's error is 4 pV to 1 nV. The default reltol lets Newton stop
* with a third of it at code 0, while 1e-6 and below give the same digits.
.options reltol=1e-7 abstol=1e-15 vntol=1e-10

.param vdd=3.3
.param vg2c=1.2
.param il=1u

* ---- circuit ----------------------------------------------------------------
* VG2C held, I_L from VDD into L64 and the same current sunk from L0, so the
* held source carries only the leakage
Vdd   vdd  0    {vdd}
Vc    vg2c 0    {vg2c}
Itop  vdd  l64  {il}
Ibot  l0   0    {il}

* code bits, 0 or VDD, set in .control
Vb0   t0   0    0
Vb1   t1   0    0
Vb2   t2   0    0
Vb3   t3   0    0
Vb4   t4   0    0
Vb5   t5   0    0

* VG2 drives M2's gate in the mirror, so its only load is this probe, 0
* but at the path-resistance point
Iprobe vg2 0    0

Xdut vdd 0 vg2 vg2c l0 l31 l33 l63 l64 t0 t1 t2 t3 t4 t5 trim_dac

.control
set num_threads=1
set noaskquit
set numdgt=12
setplot new
set work = $curplot
let vhi = @vdd[dc]
let vset = @vc[dc]
let iset = @itop[dc]

* Every op is checked before its values are kept. A failed op leaves no new
* plot or an empty one, and a node that cannot be read leaves its value at
* the mark. The code is then dropped, and the figures that need it are not
* printed.
let mark = -1000
let ok_0 = 0
let ok_31 = 0
let ok_32 = 0
let ok_33 = 0
let ok_63 = 0
let r_ok = 0

* ---- codes ------------------------------------------------------------------
* tap of each code: L0, L31, VG2C, L33, L63 in turn
foreach code 0 31 32 33 63
  setplot $work

  * bits of the code, T0 first
  let rest = $code
  let b = 0
  while b < 6
    set bit = "$&b"
    let level = vhi * (rest - 2 * floor(rest / 2))
    alter vb{$bit} dc = $&level
    let rest = floor(rest / 2)
    let b = b + 1
  end

  op
  set last = $curplot
  strcmp same $last $work
  setplot $work
  if $same = 0
    echo "dac: no operating point at code $code"
  else
    let got_vg2 = mark
    let got_tap = mark
    let got_vc = mark
    let got_l0 = mark
    let got_l64 = mark
    let got_ic = mark
    let got_vg2 = {$last}.vg2
    if $code = 0
      let got_tap = {$last}.l0
    end
    if $code = 31
      let got_tap = {$last}.l31
    end
    if $code = 32
      let got_tap = {$last}.vg2c
    end
    if $code = 33
      let got_tap = {$last}.l33
    end
    if $code = 63
      let got_tap = {$last}.l63
    end
    let got_vc = {$last}.vg2c
    let got_l0 = {$last}.l0
    let got_l64 = {$last}.l64
    let got_ic = {$last}.vc#branch

    * the bits as set, read back from the op
    let bits_err = 0
    let rest = $code
    let b = 0
    while b < 6
      set bit = "$&b"
      let got_bit = mark
      let got_bit = {$last}.t{$bit}
      let bits_err = bits_err + abs(got_bit - vhi * (rest - 2 * floor(rest / 2)))
      let rest = floor(rest / 2)
      let b = b + 1
    end
    destroy $last

    * The ladder must carry I_L from L64 to L0 around the held VG2C. An
    * open or shorted ladder sends I_L through Vc or leaves an end far off.
    let read_ok = got_vg2 gt 0 & got_tap gt 0 & got_vc gt 0 & got_l0 gt 0 & got_l64 gt 0 & got_ic gt mark
    if read_ok = 0
      echo "dac: a node could not be read, or stands at 0 V or below, at code $code"
    else
      if bits_err > 1e-6 | abs(got_vc - vset) > 1e-9
        echo "dac: the bits or VG2C are not as set at code $code"
      else
        if abs(got_ic) > 1e-3 * iset | got_l0 >= got_vc | got_l64 <= got_vc | got_l64 >= vhi
          echo "dac: I_L does not flow through the ladder around VG2C at code $code"
        else
          let v_code{$code} = got_vg2
          let v_tap{$code} = got_tap
          let i_vg2c{$code} = got_ic
          let ok_{$code} = 1
          print v_code{$code} v_tap{$code}
        end
      end
    end
  end

  * path resistance at code 32
  * VG2C is held, so 1 nA pulled from VG2 drops across the six switches
  * alone.
  if $code = 32 & ok_32 = 1
    alter iprobe dc = 1e-9
    op
    set last = $curplot
    strcmp same $last $work
    setplot $work
    alter iprobe dc = 0
    if $same = 0
      echo "dac: no operating point with the probe current"
    else
      let got_vg2 = mark
      let got_vg2 = {$last}.vg2
      destroy $last
      if got_vg2 > 0
        let r_path_ohm = (v_code32 - got_vg2) / 1e-9
        let r_ok = 1
      end
    end
  end
end

* ---- figures ----------------------------------------------------------------
setplot $work
if ok_0 = 1 & ok_63 = 1
  let step_mv = 1000 * (v_code63 - v_code0) / 63
  print step_mv

  if ok_31 = 1 & ok_32 = 1 & ok_33 = 1
    * INL against the end-point line through codes 0 and 63
    let lsb = (v_code63 - v_code0) / 63
    let inl31_lsb = (v_code31 - v_code0) / lsb - 31
    let inl32_lsb = (v_code32 - v_code0) / lsb - 32
    let inl33_lsb = (v_code33 - v_code0) / lsb - 33
    let inl_lsb = abs(inl31_lsb)
    if abs(inl32_lsb) > inl_lsb
      let inl_lsb = abs(inl32_lsb)
    end
    if abs(inl33_lsb) > inl_lsb
      let inl_lsb = abs(inl33_lsb)
    end
    let step_mid_mv = 1000 * (v_code33 - v_code32)
    print inl31_lsb inl32_lsb inl33_lsb inl_lsb step_mid_mv
  end
end

* selector error where the tap is a port
if ok_0 = 1 & ok_32 = 1 & ok_63 = 1
  let err0_uv = 1e6 * (v_code0 - v_tap0)
  let err32_uv = 1e6 * (v_code32 - v_tap32)
  let err63_uv = 1e6 * (v_code63 - v_tap63)
  let vg2_err_uv = abs(err0_uv)
  if abs(err32_uv) > vg2_err_uv
    let vg2_err_uv = abs(err32_uv)
  end
  if abs(err63_uv) > vg2_err_uv
    let vg2_err_uv = abs(err63_uv)
  end
  print err0_uv err32_uv err63_uv vg2_err_uv
end

* i_vg2_pa is the current that, put into VG2, would give the error at code
* 32. The tree's leakage enters all along the path, so it is a lower bound
* of what the tree collects.
if r_ok = 1
  let i_vg2_pa = 1e12 * (v_code32 - v_tap32) / r_path_ohm
  let ladder_leak_pa = 1e12 * i_vg2c32
  print r_path_ohm i_vg2_pa ladder_leak_pa
end
.endc
.end
