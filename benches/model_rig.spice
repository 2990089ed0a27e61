* ------------------------------------------------------------------------------
* model_rig.spice  cell A's blocks for the model's block runs
* ------------------------------------------------------------------------------

.include benches/static.spice

* differential input in volts per uA, half a side each
vlevel  level 0 dc 0 pwl(0 -4 10n -4 15n 4)
gsp     0  dp level 0 0.5u
gsn     dn 0  level 0 0.5u

* AC injection at the gates and at Y
igatep  0 xcore.gp dc 0 ac 0
igaten  0 xcore.gn dc 0 ac 0 180
iyp     0 yp       dc 0 ac 0
iyn     0 yn       dc 0 ac 0 180
