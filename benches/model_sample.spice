* ------------------------------------------------------------------------------
* model_sample.spice  gate voltages and step response while sampling
* ------------------------------------------------------------------------------

.include benches/model_rig.spice

.control
set num_threads=1
op
let level = v(vdd)
set supply = "$&level"
alter vphs dc = 0
alter vphe dc = $supply
alter vpheb dc = 0
alter vphh dc = $supply

* gate voltages against input
dc vlevel -4 4 0.5
let gatep = v(xcore.gp)
let gaten = v(xcore.gn)
wrdata sample.dat gatep gaten

* -4 to +4 uA step for the time constant. The inductors that close X to Y
* at DC make the transient stiff, and S3 is closed anyway, so they are cut
* to 1 nH.
alter lxp = 1n
alter lxn = 1n
tran 0.1n 600n 0 1n
let source = v(xcore.sp) - v(xcore.sn)
wrdata step.dat source
.endc
