* ------------------------------------------------------------------------------
* model_hold.spice  delivered current, capacitances and gain in hold
* ------------------------------------------------------------------------------

.include benches/model_rig.spice

* The gate forcing table comes from the sampling run. Its resistor is 1 mOhm
* for the DC transfer and 1 GOhm for the AC runs, where its current is
* accounted for.
.include forcing.spice
rforcep forcep xcore.gp 1m
rforcen forcen xcore.gn 1m

.control
set num_threads=1
op
let level = v(vdd)
set supply = "$&level"
alter vphs dc = $supply
alter vphe dc = 0
alter vpheb dc = $supply
alter vphh dc = 0

* delivered current, the input steered away
alter gsp gain = 0
alter gsn gain = 0
dc vlevel -4 4 0.5
let delivered = i(von) - i(vop)
wrdata hold.dat delivered

* capacitances at zero input: 1 injects at the gates, 2 at X, 3 at Y
alter rforcep = 1g
alter rforcen = 1g
alter vlevel dc = 0
op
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

* amplifier gain in the loop
alter @ibxp[acmag] = 1
alter @ibxn[acmag] = 1
ac lin 3 100 300
let ar = real((v(yp) - v(yn)) / (v(xpc) - v(xnc)))
let ai = imag((v(yp) - v(yn)) / (v(xpc) - v(xnc)))
wrdata ac_gain.dat ar ai
.endc
