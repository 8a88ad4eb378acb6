Roustat start-up from a supply ramp, DAC halves on their own meters, no clock
.param rst_level=0 reference=100n
.include $ROOT/benches/include/leaves.spice

.csparam reference={reference}
.csparam supply_level={vdd}
.options method=gear

.control
set num_threads=1
let ramp = 10u
let tstop = 25m
let tfinal = 20m

* SUPPLY RAMP AND DRIVES
* The supply and every input held high share one ramp from 0 V, so that no buffer
* input ever sits above its supply. The reset is closed and the source half is
* steered to WE, while the sink half stays on DUMP and phi1 stays low. The DC values
* are those of full supply, for the operating point that gives the references.
let edge = vector(4) * 0
let edge[2] = ramp
let edge[3] = supply_level
alter @vsupply[pwl] = edge
alter @vsrc[pwl] = edge
alter @vrst[pwl] = edge
alter vsupply dc = supply_level
alter vsrc dc = supply_level
alter vrst dc = supply_level
alter iref dc = $&reference

save i(vwe_meter) i(vdump_meter) v(we) v(vref)
.include $ROOT/benches/include/startup_settling.spice
.endc
.end
