kernelhold pm: Miller and CMFB loop margins, hold and sampling
* ------------------------------------------------------------------------------
* pm.sp  double-injection loop gains of cell A's amplifier
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include benches/static.spice

.control
op
let level = v(vdd)
set supply = "$&level"

foreach config 0 1
  if $config = 0
    alter vphs dc = $supply
    alter vphe dc = 0
    alter vpheb dc = $supply
    alter vphh dc = 0
    set name = hold
  else
    alter vphs dc = 0
    alter vphe dc = $supply
    alter vpheb dc = 0
    alter vphh dc = $supply
    set name = sample
  end

* differential loop at the amplifier inputs
  alter @vbxp[acmag] = 1
  alter @vbxn[acmag] = 1
  ac dec 20 100 10g
  let tvr = real(-(v(xpc) - v(xnc)) / (v(xpo) - v(xno)))
  let tvi = imag(-(v(xpc) - v(xnc)) / (v(xpo) - v(xno)))
  let ar = real(-(v(yp) - v(yn)) / (v(xpo) - v(xno)))
  let ai = imag(-(v(yp) - v(yn)) / (v(xpo) - v(xno)))
  wrdata {$name}_diff_v.dat tvr tvi ar ai
  alter @vbxp[acmag] = 0
  alter @vbxn[acmag] = 0
  alter @ibxp[acmag] = 1
  alter @ibxn[acmag] = 1
  ac dec 20 100 10g
  let returned = i(vbxp) - i(vbxn)
  let forward = (1 - i(vbxp)) - (-1 - i(vbxn))
  let tir = real(returned / forward)
  let tii = imag(returned / forward)
  wrdata {$name}_diff_i.dat tir tii
  alter @ibxp[acmag] = 0
  alter @ibxn[acmag] = 0

* CMFB loop at the sense inputs on X
  alter @vbsp[acmag] = 1
  alter @vbsn[acmag] = 1
  ac dec 20 100 10g
  let tvr = real(-(v(xpc) + v(xnc)) / (v(senp) + v(senn)))
  let tvi = imag(-(v(xpc) + v(xnc)) / (v(senp) + v(senn)))
  wrdata {$name}_cmfb_v.dat tvr tvi
  alter @vbsp[acmag] = 0
  alter @vbsn[acmag] = 0
  alter @ibsp[acmag] = 1
  alter @ibsn[acmag] = 1
  ac dec 20 100 10g
  let returned = i(vbsp) + i(vbsn)
  let forward = (1 - i(vbsp)) + (1 - i(vbsn))
  let tir = real(returned / forward)
  let tii = imag(returned / forward)
  wrdata {$name}_cmfb_i.dat tir tii
  alter @ibsp[acmag] = 0
  alter @ibsn[acmag] = 0
end
.endc
.end
