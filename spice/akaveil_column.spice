* akaveil_column
.subckt akaveil_column VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 PRE STROBE BIT

xfollower VDDA VSS EN_B VBIAS VBLEED VVDD akaveil_follower

xcell0 VVDD VSS VNW VPW ROW0 READ akaveil_cell
xcell1 VVDD VSS VNW VPW ROW1 READ akaveil_cell
xcell2 VVDD VSS VNW VPW ROW2 READ akaveil_cell
xcell3 VVDD VSS VNW VPW ROW3 READ akaveil_cell
xcell4 VVDD VSS VNW VPW ROW4 READ akaveil_cell
xcell5 VVDD VSS VNW VPW ROW5 READ akaveil_cell
xcell6 VVDD VSS VNW VPW ROW6 READ akaveil_cell
xcell7 VVDD VSS VNW VPW ROW7 READ akaveil_cell
xcell8 VVDD VSS VNW VPW ROW8 READ akaveil_cell
xcell9 VVDD VSS VNW VPW ROW9 READ akaveil_cell
xcell10 VVDD VSS VNW VPW ROW10 READ akaveil_cell
xcell11 VVDD VSS VNW VPW ROW11 READ akaveil_cell
xcell12 VVDD VSS VNW VPW ROW12 READ akaveil_cell
xcell13 VVDD VSS VNW VPW ROW13 READ akaveil_cell
xcell14 VVDD VSS VNW VPW ROW14 READ akaveil_cell
xcell15 VVDD VSS VNW VPW ROW15 READ akaveil_cell

xlatch VDDA VSS EN_B PRE STROBE VMID READ BIT akaveil_latch

* VVDD decoupling, 500 fF, so that the dip of a rising READ recovers within a row
* Two units of 6 um by 21 um fit the column's width.
xdecap VVDD VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=21 m=2

.ends akaveil_column
