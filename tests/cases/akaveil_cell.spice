* akaveil_cell
.subckt akaveil_cell VVDD VSS VNW VPW ROW READ

* stage 1, self-biased at its trip point VM1
xn1 VM1 VM1 VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum L for the widest threshold spread
* Every PMOS sits in the n-well VNW and every NMOS in the isolated p-well VPW,
* both forward biased to speed the cell at ss_cold.
xp1 VM1 VM1 VVDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2, same size as stage 1 so that only mismatch sets VM1 - VM2
xn2 V2 VM1 VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 V2 VM1 VVDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 3, two stage-1 pairs in parallel to drive READ
* Repeated rather than widened, because a wider device trips lower.
xn3a V3 V2 VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3a V3 V2 VVDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3b V3 V2 VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3b V3 V2 VVDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* row switch, gate swings to VDDD
xsw READ ROW V3 VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* spare unit above stage 1, so that stage 1 has stage 2's neighbours in layout
* Its PMOS is all on VVDD and drops out. The NMOS gate is on VVDD and the
* NMOS a small capacitor to VSS.
xspare VSS VVDD VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends akaveil_cell
