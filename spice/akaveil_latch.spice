* akaveil_latch
.subckt akaveil_latch VDDA VSS EN_B PRE STROBE VMID READ BIT

* precharge READ and VMIDL together from the midpoint
* Kept at minimum width. At 1.26 um the charge it leaves on READ as it opens
* pushed weak 1 cells to 0 (ones fraction 0.43 at tt). The matched switch
* leaves the same charge on VMIDL, which then holds the precharge level as the
* latch's reference through the evaluation.
xpre READ PRE VMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprel VMIDL PRE VMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VMIDL capacitance, so that an edge kicks both inputs by the same voltage
* Sized with the VMIDL wiring to the drawn READ line, its wiring and the
* drains of its 16 row switches.
xmatch VMIDL VSS sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* strobe inverter
* PMOS of 0.35 um or more, because 0.15 um leaks 29 nA per um at ff_hot
xckp CKB STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckn CKB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail, on while STROBE is high
xtail TAIL CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 1 um2 each for about 6 mV of offset
* Larger gates load READ more than they cut the offset.
xin1 P1 READ TAIL VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 P2 VMIDL TAIL VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative pairs; OP rises when READ is below VMID
xcp1 OP ON P1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcp2 ON OP P2 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* longer than minimum, their offset adds to the input pair's
xcn1 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn2 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset to VSS while STROBE is low, no static path
xr1 OP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2 ON CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3 P1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 P2 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set-reset latch, Q = NOR(OP, EN_B, QB)
* EN_B in the reset leg holds Q low through power-down.
xq1 Q1 OP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq2 Q2 EN_B Q1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq3 Q QB Q2 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq4 Q OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq5 Q EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq6 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* QB = NOR(ON, Q)
xb1 B1 ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2 QB Q B1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3 QB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter, BIT = Q
xop BIT QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon BIT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends akaveil_latch
