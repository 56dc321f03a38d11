* akaveil one-cell settling
* This deck holds the reference, the bias tree, one follower and one cell, so it
* draws another mismatch die than the macro. The follower sits inside the drawn
* column, so the deck includes its schematic itself.
.include spice/akaveil_follower.spice

vdda vdda 0 {vdd}
ven en 0 {vdd}

* bias awake from the start
xref vdda 0 en vbp loop loop akaveil_reference
xbias vdda 0 en vbp vbias vmid vbleed vnw akaveil_bias

* switch the column header on at 200 ns through the driver's resistance
venb enb_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0)
renb enb_drive en_b 1k
xfollower vdda 0 en_b vbias vbleed vvdd akaveil_follower

* one cell, row off, on the column's rail with its decap
xcell vvdd 0 vnw 0 read akaveil_cell
xdecap vvdd 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xread read 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

.control
set num_threads=1
save v(xcell.vm1) v(vvdd) v(vnw)
tran 5n 10u

* measure the settling of the stage-1 node
let final = v(xcell.vm1)[length(time) - 1]
let error = abs(v(xcell.vm1) - final)
meas tran last_out when error=1e-3 fall=last
let settle = (last_out - 200n) * 1e6
echo "cell_settle_us = $&settle"
meas tran rail find v(vvdd) at=9.9u
meas tran well find v(vnw) at=9.9u
echo "cell_vvdd_v = $&rail"
echo "cell_vnw_v = $&well"
.endc
.end
