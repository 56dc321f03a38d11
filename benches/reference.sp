akaveil reference start-up and loop gain
* This deck holds the reference and bias tree alone, so it draws a different mismatch die from the macro.

* ramp both supplies from 0 to {vdd} in 200 ns
vref vdda_ref 0 dc {vdd} pwl(0 0 200n {vdd})
vbias vdda_bias 0 dc {vdd} pwl(0 0 200n {vdd})

* drive EN high with the supply, low from 5 us to 7 us
ven en_drive 0 dc {vdd} pwl(0 0 200n {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd})
ren en_drive en 1k

xref vdda_ref 0 en vbp loop_out loop_in akaveil_reference
xbias vdda_bias 0 en vbp vbias vmid vbleed vnw vpw akaveil_bias

* place the Tian probe at the loop break
vprobe loop_in loop_out dc 0 ac 1
iprobe 0 loop_in dc 0 ac 0

* start the operating point near the running state
.nodeset v(loop_out)=0.5 v(loop_in)=0.5 v(vbp)={vdd-0.8}

* Gear integration is used because the trapezoidal rule rings on the current
* of a source that drives only capacitance.
.options method=gear

.control
set num_threads=1
save loop_out loop_in vprobe#branch vref#branch

* keep the operating-point current
op
let supply_op = -i(vref)
set supply_op = $&supply_op

* inject a voltage
ac dec 20 1 10g
let tv = -v(loop_out)/v(loop_in)

* inject a current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 10g
let ti = i(vprobe)/(1 - i(vprobe))

* combine the two runs
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_gain_db = vecmax(db(loop))
echo "loop_gain_db = $&loop_gain_db"

* ramp the supply, then toggle EN
tran 5n 12u 0 5n
linearize
let supply = -i(vref)

* average the last 0.5 us of each window
let ramp_window = (time ge 200n) * (time le 5u)
let edge_window = (time ge 7u) * (time le 12u)
let ramp_tail = (time ge 4.5u) * (time le 5u)
let edge_tail = (time ge 11.5u) * (time le 12u)
let final_ramp = mean(supply*ramp_tail)/mean(ramp_tail)
let final_edge = mean(supply*edge_tail)/mean(edge_tail)

* find the last sample outside the 2% band
let late_ramp = (abs(supply - final_ramp) gt 0.02*final_ramp) * ramp_window
let late_edge = (abs(supply - final_edge) gt 0.02*final_edge) * edge_window
let startup_ramp = vecmax(late_ramp*(time - 200n))*1e6
let startup_edge = vecmax(late_edge*(time - 7u))*1e6

* A window that ends away from the operating point has not started, so it is
* given its whole length.
let stuck_ramp = abs(final_ramp - $supply_op) gt 0.02*$supply_op
let stuck_edge = abs(final_edge - $supply_op) gt 0.02*$supply_op
let startup_ramp = stuck_ramp*4.8 + (1 - stuck_ramp)*startup_ramp
let startup_edge = stuck_edge*5 + (1 - stuck_edge)*startup_edge
echo "startup_us = $&startup_ramp"
echo "startup_us = $&startup_edge"

* report I_REF as half the supply current, which the two branches share
let iref_ua = final_edge/2*1e6
echo "iref_ua = $&iref_ua"
.endc

.end
