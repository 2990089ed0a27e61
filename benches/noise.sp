kernelhold noise: held-current noise estimate
* ------------------------------------------------------------------------------
* noise.sp  frozen, hold and direct noise spectra of cell A
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include benches/static.spice

* Co1 is the amplifier-input node's own capacitance (input pair, S3, wiring),
* an estimate. The frozen gate error is V_G - (1 + Co1/C1) V_X.
.param co1 = 30f c1 = 0.8p

iinp   0  dp dc 0 ac 0
iinn   dn 0  dc 0 ac 0

* noiseless combinations for the .noise outputs
bfrozen frozen 0 v = (v(xcore.gp) - v(xcore.gn)) - (1 + co1 / c1) * (v(xpc) - v(xnc))
bxterm  xterm  0 v = (1 + co1 / c1) * (v(xpc) - v(xnc))
bheld   held   0 v = i(vop) - i(von)

.options sparse

.control
op
let level = v(vdd)
set supply = "$&level"

* ------------------------------------------------------------------------------
* Sampling: frozen noise, its S3 share, and the sampling network's response
* ------------------------------------------------------------------------------

alter vphs dc = 0
alter vphe dc = $supply
alter vpheb dc = 0
alter vphh dc = $supply

noise v(frozen) iinp dec 20 1 10g
setplot previous
wrdata frozen.dat onoise_spectrum
noise v(xterm) iinp dec 20 1 10g
setplot previous
wrdata xterm.dat onoise_spectrum

alter @iinp[acmag] = 0.5
alter @iinn[acmag] = 0.5
ac dec 20 1 10g
let gate = v(xcore.gp) - v(xcore.gn)
let gate_re = real(gate)
let gate_im = imag(gate)
wrdata response.dat gate_re gate_im
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0

* ------------------------------------------------------------------------------
* Hold: gate noise from the amplifier loop, and the output current noise
* ------------------------------------------------------------------------------

alter vphs dc = $supply
alter vphe dc = 0
alter vpheb dc = $supply
alter vphh dc = 0

noise v(xcore.gp, xcore.gn) iinp dec 20 1 10g
setplot previous
wrdata hold.dat onoise_spectrum
noise v(held) iinp dec 20 1 10g
setplot previous
wrdata direct.dat onoise_spectrum
.endc
.end
