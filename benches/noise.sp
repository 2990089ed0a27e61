kernelhold noise: held-current noise estimate
* ------------------------------------------------------------------------------
* noise.sp  frozen, hold and direct noise spectra of cell A
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include benches/model_rig.spice

iinp   0  dp dc 0 ac 0
iinn   dn 0  dc 0 ac 0

* Gate forcing for the capacitance runs in hold. At 1 TOhm it neither loads
* the gates nor adds noise while the spectra are taken.
vforcep forcep 0 dc 0
vforcen forcen 0 dc 0
rforcep forcep xcore.gp 1t
rforcen forcen xcore.gn 1t

* noiseless differential gate, X and output current for the .noise outputs
egate  gate  0 xcore.gp xcore.gn 1
ex     x     0 xpc xnc 1
bheld  held  0 v = i(vop) - i(von)

.options sparse

.control
op
let level = v(vdd)
set supply = "$&level"

* ------------------------------------------------------------------------------
* Sampling: gate and X spectra, and the sampling network's response
* ------------------------------------------------------------------------------

alter vphs dc = 0
alter vphe dc = $supply
alter vpheb dc = 0
alter vphh dc = $supply

* The frozen gate error V_G - (1 + Co1/C1) V_X takes Co1 and C1 from the
* capacitance runs below, so its spectrum is formed in the post script from
* those of V_G, V_X and V_G - V_X.
noise v(gate) iinp dec 20 1 10g
setplot previous
wrdata gate.dat onoise_spectrum
noise v(x) iinp dec 20 1 10g
setplot previous
wrdata x.dat onoise_spectrum
noise v(gate, x) iinp dec 20 1 10g
setplot previous
wrdata across.dat onoise_spectrum

alter @iinp[acmag] = 0.5
alter @iinn[acmag] = 0.5
ac dec 20 1 10g
let gate_re = real(v(gate))
let gate_im = imag(v(gate))
wrdata response.dat gate_re gate_im
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0

op
let value = v(xcore.gp)
set gate_p = "$&value"
let value = v(xcore.gn)
set gate_n = "$&value"

* ------------------------------------------------------------------------------
* Hold: gate noise from the amplifier loop, and the output current noise
* ------------------------------------------------------------------------------

alter vphs dc = $supply
alter vphe dc = 0
alter vpheb dc = $supply
alter vphh dc = 0

noise v(gate) iinp dec 20 1 10g
setplot previous
wrdata hold.dat onoise_spectrum
noise v(held) iinp dec 20 1 10g
setplot previous
wrdata direct.dat onoise_spectrum

* ------------------------------------------------------------------------------
* Hold: capacitances from injection at the gates, X and Y
* ------------------------------------------------------------------------------

* The gates are held at their sampling level through 1 GOhm, whose current
* the fit accounts for.
alter vforcep dc = $gate_p
alter vforcen dc = $gate_n
alter rforcep = 1g
alter rforcen = 1g
foreach place 1 2 3
  if $place = 1
    alter @igatep[acmag] = 1
    alter @igaten[acmag] = 1
  end
  if $place = 2
    alter @ibxp[acmag] = 1
    alter @ibxn[acmag] = 1
  end
  if $place = 3
    alter @iyp[acmag] = 1
    alter @iyn[acmag] = 1
  end
  ac lin 3 1meg 3meg
  let gr = real(v(xcore.gp) - v(xcore.gn)) / 2
  let gi = imag(v(xcore.gp) - v(xcore.gn)) / 2
  let xr = real(v(xpc) - v(xnc)) / 2
  let xi = imag(v(xpc) - v(xnc)) / 2
  let yr = real(v(yp) - v(yn)) / 2
  let yi = imag(v(yp) - v(yn)) / 2
  wrdata ac_{$place}.dat gr gi xr xi yr yi
  alter @igatep[acmag] = 0
  alter @igaten[acmag] = 0
  alter @ibxp[acmag] = 0
  alter @ibxn[acmag] = 0
  alter @iyp[acmag] = 0
  alter @iyn[acmag] = 0
end
.endc
.end
