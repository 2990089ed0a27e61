* ------------------------------------------------------------------------------
* model_inject.spice  gate steps of one hold phase, Miller on and off
* ------------------------------------------------------------------------------

.include spice/kh_cell.spice
.include benches/replica.spice

vsupply vdd 0 {vdd}
irefa   vdd irefa 1u
irefl   vdd irefl 1u

* The run starts sampling from its operating point, holds from 20 ns and
* samples again from 520 ns.
vclock  clock_d 0 pwl(0 {vdd} 20n {vdd} 25n 0 520n 0 525n {vdd})
rclock  clock_d clk 1k
vmen    men_d 0 dc {vdd}
rmen    men_d men 1k

* differential input in volts per uA, half a side each
vlevel  level 0 dc 0
gsp     0  dp level 0 0.5u
gsn     dn 0  level 0 0.5u

xa      vdd 0 irefa clk men dp dn op on              kh_cell
vop     op ln 0
von     on lp 0
xload   vdd 0 irefl lp ln                            kh_replica

.options method=gear reltol=1e-4
.save v(vdd) v(xa.xcore.gp) v(xa.xcore.gn) v(xa.phs_b) v(xa.phe)

.control
set num_threads=1
op
let level = v(vdd)
set supply = "$&level"
echo "# kernelhold table model_inject" > inject.dat
echo "# columns men level_ua gatep_v gaten_v stepp_uv stepn_uv s1_open_ns s1_close_ns" >> inject.dat

foreach men 1 0
  if $men = 1
    alter vmen dc = $supply
  else
    alter vmen dc = 0
  end
  foreach x -4 -2 0 2 4
    alter vlevel dc = $x
    tran 0.2n 600n 0 2n
    let middle = v(vdd)[0] / 2
    meas tran opens when v(xa.phs_b)=middle rise=1 > /dev/null
    meas tran closes when v(xa.phs_b)=middle fall=1 td=500n > /dev/null
    meas tran pb find v(xa.xcore.gp) at=20n > /dev/null
    meas tran nb find v(xa.xcore.gn) at=20n > /dev/null
* Steps are read on each gate less its value before, because a
* measurement keeps seven digits.
    let shiftp = v(xa.xcore.gp) - pb
    let shiftn = v(xa.xcore.gn) - nb
    meas tran pa find shiftp at=519n > /dev/null
    meas tran na find shiftn at=519n > /dev/null
    let stepp = pa * 1e6
    let stepn = na * 1e6
    let openns = opens * 1e9
    let closens = closes * 1e9
    echo "$men $x $&pb $&nb $&stepp $&stepn $&openns $&closens" >> inject.dat
  end
end
echo "# end 10" >> inject.dat
.endc
