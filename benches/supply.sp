* akaveil virtual supply against VDDA
.include spice/akaveil_macro.spice

* macro first, so that it reads the same die as the macro bench
xmacro vdda vddd 0 EN ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 PRE STROBE BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 akaveil_macro

* both supplies move together, as in the application
vdda vdda 0 {vdd}
evddd vddd 0 vdda 0 1

* awake, rows off, no strobe
ren vddd EN 1k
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

* latch outputs into the next stage's input
xload0 BIT0 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload1 BIT1 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload2 BIT2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload3 BIT3 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload4 BIT4 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload5 BIT5 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload6 BIT6 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload7 BIT7 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload8 BIT8 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload9 BIT9 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload10 BIT10 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload11 BIT11 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload12 BIT12 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload13 BIT13 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload14 BIT14 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload15 BIT15 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.control
set num_threads=1
op
echo "vvdd_v = $&v(xmacro.xcol0.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol1.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol2.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol3.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol4.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol5.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol6.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol7.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol8.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol9.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol10.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol11.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol12.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol13.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol14.vvdd)"
echo "vvdd_v = $&v(xmacro.xcol15.vvdd)"
* seven points over the range, for the datasheet's curve
dc vdda 1.62 1.98 0.06
let last = length(v(vdda)) - 1
let span = v(vdda)[last] - v(vdda)[0]
let line0 = abs(v(xmacro.xcol0.vvdd)[last] - v(xmacro.xcol0.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line0"
let line1 = abs(v(xmacro.xcol1.vvdd)[last] - v(xmacro.xcol1.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line1"
let line2 = abs(v(xmacro.xcol2.vvdd)[last] - v(xmacro.xcol2.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line2"
let line3 = abs(v(xmacro.xcol3.vvdd)[last] - v(xmacro.xcol3.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line3"
let line4 = abs(v(xmacro.xcol4.vvdd)[last] - v(xmacro.xcol4.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line4"
let line5 = abs(v(xmacro.xcol5.vvdd)[last] - v(xmacro.xcol5.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line5"
let line6 = abs(v(xmacro.xcol6.vvdd)[last] - v(xmacro.xcol6.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line6"
let line7 = abs(v(xmacro.xcol7.vvdd)[last] - v(xmacro.xcol7.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line7"
let line8 = abs(v(xmacro.xcol8.vvdd)[last] - v(xmacro.xcol8.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line8"
let line9 = abs(v(xmacro.xcol9.vvdd)[last] - v(xmacro.xcol9.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line9"
let line10 = abs(v(xmacro.xcol10.vvdd)[last] - v(xmacro.xcol10.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line10"
let line11 = abs(v(xmacro.xcol11.vvdd)[last] - v(xmacro.xcol11.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line11"
let line12 = abs(v(xmacro.xcol12.vvdd)[last] - v(xmacro.xcol12.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line12"
let line13 = abs(v(xmacro.xcol13.vvdd)[last] - v(xmacro.xcol13.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line13"
let line14 = abs(v(xmacro.xcol14.vvdd)[last] - v(xmacro.xcol14.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line14"
let line15 = abs(v(xmacro.xcol15.vvdd)[last] - v(xmacro.xcol15.vvdd)[0]) / span * 1000
echo "line_mv_per_v = $&line15"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supply_sweep.txt v(xmacro.xcol0.vvdd) v(xmacro.xcol1.vvdd) v(xmacro.xcol2.vvdd) v(xmacro.xcol3.vvdd) v(xmacro.xcol4.vvdd) v(xmacro.xcol5.vvdd) v(xmacro.xcol6.vvdd) v(xmacro.xcol7.vvdd) v(xmacro.xcol8.vvdd) v(xmacro.xcol9.vvdd) v(xmacro.xcol10.vvdd) v(xmacro.xcol11.vvdd) v(xmacro.xcol12.vvdd) v(xmacro.xcol13.vvdd) v(xmacro.xcol14.vvdd) v(xmacro.xcol15.vvdd)
.endc
.end
