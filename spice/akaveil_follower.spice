* akaveil_follower
.subckt akaveil_follower VDDA VSS EN_B VBIAS VBLEED VVDD

* power-down header, 0.5 um long, because 0.15 um leaks 29 nA at ff_hot
xhd DRAIN EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* native follower, six in series on one gate
* Each L stays inside the kit's native bins (0.5 to 0.908 um). The stack of
* 6.8 um2 holds VVDD to about 4 mV (one sigma) between columns, and its long
* channel gives the output resistance.
xnat6 DRAIN VBIAS N5 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnat5 N5 VBIAS N4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnat4 N4 VBIAS N3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnat3 N3 VBIAS N2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnat2 N2 VBIAS N1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnat1 N1 VBIAS VVDD VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1

* bleed sink, a copy of the VBLEED diode in the bias tree
xbl VVDD VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends akaveil_follower
