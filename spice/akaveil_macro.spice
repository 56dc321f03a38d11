* akaveil_macro
.subckt akaveil_macro VDDA VDDD VSS EN ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 PRE STROBE BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15

* reference loop closed here, opened only by its own bench
xreference VDDA VSS EN VBP LOOP LOOP akaveil_reference
xbias VDDA VSS EN VBP VBIAS VMID VBLEED VNW VPW akaveil_bias
xdrivers VDDD VSS EN ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 PRE STROBE EN_B ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE akaveil_drivers

xcol0 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT0 akaveil_column
xcol1 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT1 akaveil_column
xcol2 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT2 akaveil_column
xcol3 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT3 akaveil_column
xcol4 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT4 akaveil_column
xcol5 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT5 akaveil_column
xcol6 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT6 akaveil_column
xcol7 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT7 akaveil_column
xcol8 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT8 akaveil_column
xcol9 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT9 akaveil_column
xcol10 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT10 akaveil_column
xcol11 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT11 akaveil_column
xcol12 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT12 akaveil_column
xcol13 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT13 akaveil_column
xcol14 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT14 akaveil_column
xcol15 VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW_LINE0 ROW_LINE1 ROW_LINE2 ROW_LINE3 ROW_LINE4 ROW_LINE5 ROW_LINE6 ROW_LINE7 ROW_LINE8 ROW_LINE9 ROW_LINE10 ROW_LINE11 ROW_LINE12 ROW_LINE13 ROW_LINE14 ROW_LINE15 PRE_LINE STROBE_LINE BIT15 akaveil_column

* wire loads of the lines across 16 columns, about 160 um each
xwire_vbias VBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_vbleed VBLEED VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_vmid VMID VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_en_b EN_B VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_pre_line PRE_LINE VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_strobe_line STROBE_LINE VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line0 ROW_LINE0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line1 ROW_LINE1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line2 ROW_LINE2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line3 ROW_LINE3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line4 ROW_LINE4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line5 ROW_LINE5 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line6 ROW_LINE6 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line7 ROW_LINE7 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line8 ROW_LINE8 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line9 ROW_LINE9 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line10 ROW_LINE10 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line11 ROW_LINE11 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line12 ROW_LINE12 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line13 ROW_LINE13 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line14 ROW_LINE14 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwire_row_line15 ROW_LINE15 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends akaveil_macro
