* akaveil column virtual supply against VDDA
* This deck holds one column alone with the reference and the bias tree, so
* its mismatch draw is another die than the macro's. The reference and the
* bias tree stay schematic, so the deck includes their netlists itself and only
* the drawn column is a cell of the configuration.
.include spice/akaveil_reference.spice
.include spice/akaveil_bias.spice

xreference vdda 0 EN VBP LOOP LOOP akaveil_reference
xbias vdda 0 EN VBP VBIAS VMID VBLEED VNW VPW akaveil_bias
xcolumn vdda 0 EN_B VBIAS VBLEED VMID VNW VPW ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 PRE STROBE BIT akaveil_column

vdda vdda 0 {vdd}

* awake, rows off, no precharge or strobe
ren vdda EN 1k
ven_b EN_B 0 0
vpre PRE 0 0
vstrobe STROBE 0 0
vrow0 ROW0 0 0
vrow1 ROW1 0 0
vrow2 ROW2 0 0
vrow3 ROW3 0 0
vrow4 ROW4 0 0
vrow5 ROW5 0 0
vrow6 ROW6 0 0
vrow7 ROW7 0 0
vrow8 ROW8 0 0
vrow9 ROW9 0 0
vrow10 ROW10 0 0
vrow11 ROW11 0 0
vrow12 ROW12 0 0
vrow13 ROW13 0 0
vrow14 ROW14 0 0
vrow15 ROW15 0 0

* latch output into the next stage's input
xload BIT 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.control
set num_threads=1
op
echo "vvdd_v = $&v(xcolumn.vvdd)"
dc vdda 1.62 1.98 0.36
let line = abs(v(xcolumn.vvdd)[1] - v(xcolumn.vvdd)[0]) / 0.36 * 1000
echo "line_mv_per_v = $&line"
.endc
.end
