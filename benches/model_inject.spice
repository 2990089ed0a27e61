* ------------------------------------------------------------------------------
* model_inject.spice  gate steps of the hold phase in the two-cell rig
* ------------------------------------------------------------------------------

.include spice/kh_cell.spice
.include benches/rig.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
vpa     pa 0 pulse(0 1 0 1n 1n 499n 1u)

* A samples +4, -4, +2, -2 and 0 uA in periods 5 to 9, each set while A
* holds, so every hold phase read is one of the clocked, periodic state.
vsig    sig 0 pwl(0 0  4.75u 0  4.755u 4  5.75u 4  5.755u -4  6.75u -4  6.755u 2
+ 7.75u 2  7.755u -2  8.75u -2  8.755u 0)

* The run is started by "run" from this line, not by a tran command, because
* ngspice applies an option changed at a stop to the resumed run only then.
.options method=gear reltol=3e-4
.tran 0.5n 10.05u 0 1n
.save v(vdd) v(xa.xcore.gp) v(xa.xcore.gn) v(xa.xp) v(xa.xn) v(xa.yp) v(xa.yn) v(xa.phs_b) v(xa.phe)

.control
set num_threads=1
echo "# kernelhold table model_inject" > inject.dat
echo "# columns men level_ua gatep_v gaten_v stepp_uv stepn_uv midp_uv midn_uv stepx_uv stepy_uv s3_open_ns s1_open_ns s1_close_ns" >> inject.dat
compose levels values 4 (-4) 2 (-2) 0

foreach men 1 0
  option reltol=3e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-14
  if $men = 1
    alter vmen dc = 1

* The Miller-on differential step is a fraction of a microvolt, so the
* full-scale periods run at the tight setting of the atten testbench.
    stop when time > 4.99u
    run
    delete all
    option reltol=1e-4 vntol=1e-9 abstol=1e-15 chgtol=1e-18
    stop when time > 6.999u
    resume
    delete all
    option reltol=3e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-14
    resume
  else
    alter vmen dc = 0
    tran 0.5n 10.05u 0 5n
  end
  meas tran supply find v(vdd) at=10u > /dev/null
  let half = 0.5 * supply

* ------------------------------------------------------------------------------
* Gate steps from before the clock falls to two instants of the hold
* ------------------------------------------------------------------------------

* Each step is read 100 ns before the end of hold and at its end, where B
* reads the held current, so that a drift is told from a step. The input
* changes 250 ns into the hold and kicks the gates, and the differential
* loop has settled again by 400 ns.
  let k = 0
  while k < 5
    let falls = (5.5 + k) * 1u
    let rises = (6 + k) * 1u
    let before = falls - 1n
    let middle = falls + 400n
    let after = rises
    let late = rises - 1n
    meas tran opens when v(xa.phs_b)=$&half rise=1 td=$&before > /dev/null
    meas tran closes when v(xa.phs_b)=$&half fall=1 td=$&late > /dev/null
    meas tran pb find v(xa.xcore.gp) at=$&before > /dev/null
    meas tran nb find v(xa.xcore.gn) at=$&before > /dev/null

* Steps are read on each gate less its value before, because a
* measurement keeps seven digits.
    let shiftp = v(xa.xcore.gp) - pb
    let shiftn = v(xa.xcore.gn) - nb
    meas tran pa find shiftp at=$&after > /dev/null
    meas tran na find shiftn at=$&after > /dev/null
    meas tran pm find shiftp at=$&middle > /dev/null
    meas tran nm find shiftn at=$&middle > /dev/null
    let stepp = pa * 1e6
    let stepn = na * 1e6
    let midp = pm * 1e6
    let midn = nm * 1e6

* differential steps of the amplifier's input and output
    let inputs = v(xa.xp) - v(xa.xn)
    let outputs = v(xa.yp) - v(xa.yn)
    meas tran xbefore find inputs at=$&before > /dev/null
    meas tran ybefore find outputs at=$&before > /dev/null
    let shiftx = inputs - xbefore
    let shifty = outputs - ybefore
    meas tran xafter find shiftx at=$&after > /dev/null
    meas tran yafter find shifty at=$&after > /dev/null
    let stepx = xafter * 1e6
    let stepy = yafter * 1e6

* Switch instants from their own clock edges. With men low S3 never
* opens, and its column holds zero.
    let s3ns = 0
    if $men = 1
      meas tran s3open when v(xa.phe)=$&half fall=1 td=$&before > /dev/null
      let s3ns = (s3open - falls) * 1e9
    end
    let openns = (opens - falls) * 1e9
    let closens = (closes - rises) * 1e9
    let level = levels[k]
    echo "$men $&level $&pb $&nb $&stepp $&stepn $&midp $&midn $&stepx $&stepy $&s3ns $&openns $&closens" >> inject.dat
    let k = k + 1
  end
end
echo "# end 10" >> inject.dat
.endc
