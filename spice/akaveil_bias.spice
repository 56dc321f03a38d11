* akaveil_bias
.subckt akaveil_bias VDDA VSS EN VBP VBIAS VMID VBLEED VNW VPW

* enable inverter
xeinp EN_B EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeinn EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VBIAS branch, two reference units in series for about I_REF/2
xpb1 SB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 VBIAS VBP SB VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* native replica, two stacks of 12 in series, the density of a 6-native follower
* 24 natives average the offset that every column shares
xrep0_0 VBIAS VBIAS RN0_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_1 RN0_0 VBIAS RN0_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_2 RN0_1 VBIAS RN0_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_3 RN0_2 VBIAS RN0_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_4 RN0_3 VBIAS RN0_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_5 RN0_4 VBIAS RN0_5 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_6 RN0_5 VBIAS RN0_6 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_7 RN0_6 VBIAS RN0_7 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_8 RN0_7 VBIAS RN0_8 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_9 RN0_8 VBIAS RN0_9 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_10 RN0_9 VBIAS RN0_10 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep0_11 RN0_10 VBIAS VR VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_0 VBIAS VBIAS RN1_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_1 RN1_0 VBIAS RN1_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_2 RN1_1 VBIAS RN1_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_3 RN1_2 VBIAS RN1_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_4 RN1_3 VBIAS RN1_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_5 RN1_4 VBIAS RN1_5 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_6 RN1_5 VBIAS RN1_6 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_7 RN1_6 VBIAS RN1_7 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_8 RN1_7 VBIAS RN1_8 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_9 RN1_8 VBIAS RN1_9 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_10 RN1_9 VBIAS RN1_10 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrep1_11 RN1_10 VBIAS VR VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
* replica rail VR, one NMOS Vgs, from 16 diodes in four stacks of four
xdio0_0 VR VR RD0_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio0_1 RD0_0 VR RD0_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio0_2 RD0_1 VR RD0_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio0_3 RD0_2 VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio1_0 VR VR RD1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio1_1 RD1_0 VR RD1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio1_2 RD1_1 VR RD1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio1_3 RD1_2 VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio2_0 VR VR RD2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio2_1 RD2_0 VR RD2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio2_2 RD2_1 VR RD2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio2_3 RD2_2 VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio3_0 VR VR RD3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio3_1 RD3_0 VR RD3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio3_2 RD3_1 VR RD3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio3_3 RD3_2 VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wake boost of VBIAS
* The sense stack is the replica at eight times its density, so KICK falls
* about 90 mV below VBIAS at every corner and the branch current takes the
* rest. The boost follower is off in steady state.
xbk1 KICK VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbk2 KICK VBIAS KS VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbk3 KS KS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbst VDDA KICK VBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBLEED branch, same current as the VBIAS branch
xpl1 SL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 VBLEED VBP SL VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed diode, copied by every column's sink and by the VNW sink
xbld VBLEED VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wake boost of VBLEED, so that every bleed is on before VVDD rises
* The sense device is eight diodes wide, so it ends the boost about 45 mV
* below VBLEED, and the diode takes the rest without overshoot.
xbb1 KICKB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb2 KICKB VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbbst VDDA KICKB VBLEED VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica rail VREP, 8 copies of a column's follower and bleed
* The banks below load it far more than a column, so it droops some tens of mV
* below VVDD. Stages 2 and 3 have a gain of about 200, so the shift of VMID is a
* fraction of a mV at stage 1.
xhrep0 DREP0 EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep0_0 DREP0 VBIAS FREP0_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep0_1 FREP0_0 VBIAS FREP0_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep0_2 FREP0_1 VBIAS FREP0_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep0_3 FREP0_2 VBIAS FREP0_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep0_4 FREP0_3 VBIAS FREP0_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep0_5 FREP0_4 VBIAS VREP VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsrep0 VREP VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrep1 DREP1 EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep1_0 DREP1 VBIAS FREP1_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep1_1 FREP1_0 VBIAS FREP1_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep1_2 FREP1_1 VBIAS FREP1_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep1_3 FREP1_2 VBIAS FREP1_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep1_4 FREP1_3 VBIAS FREP1_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep1_5 FREP1_4 VBIAS VREP VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsrep1 VREP VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrep2 DREP2 EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep2_0 DREP2 VBIAS FREP2_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep2_1 FREP2_0 VBIAS FREP2_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep2_2 FREP2_1 VBIAS FREP2_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep2_3 FREP2_2 VBIAS FREP2_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep2_4 FREP2_3 VBIAS FREP2_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep2_5 FREP2_4 VBIAS VREP VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsrep2 VREP VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrep3 DREP3 EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep3_0 DREP3 VBIAS FREP3_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep3_1 FREP3_0 VBIAS FREP3_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep3_2 FREP3_1 VBIAS FREP3_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep3_3 FREP3_2 VBIAS FREP3_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep3_4 FREP3_3 VBIAS FREP3_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep3_5 FREP3_4 VBIAS VREP VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsrep3 VREP VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrep4 DREP4 EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep4_0 DREP4 VBIAS FREP4_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep4_1 FREP4_0 VBIAS FREP4_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep4_2 FREP4_1 VBIAS FREP4_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep4_3 FREP4_2 VBIAS FREP4_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep4_4 FREP4_3 VBIAS FREP4_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep4_5 FREP4_4 VBIAS VREP VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsrep4 VREP VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrep5 DREP5 EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep5_0 DREP5 VBIAS FREP5_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep5_1 FREP5_0 VBIAS FREP5_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep5_2 FREP5_1 VBIAS FREP5_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep5_3 FREP5_2 VBIAS FREP5_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep5_4 FREP5_3 VBIAS FREP5_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep5_5 FREP5_4 VBIAS VREP VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsrep5 VREP VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrep6 DREP6 EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep6_0 DREP6 VBIAS FREP6_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep6_1 FREP6_0 VBIAS FREP6_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep6_2 FREP6_1 VBIAS FREP6_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep6_3 FREP6_2 VBIAS FREP6_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep6_4 FREP6_3 VBIAS FREP6_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep6_5 FREP6_4 VBIAS VREP VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsrep6 VREP VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrep7 DREP7 EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep7_0 DREP7 VBIAS FREP7_0 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep7_1 FREP7_0 VBIAS FREP7_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep7_2 FREP7_1 VBIAS FREP7_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep7_3 FREP7_2 VBIAS FREP7_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep7_4 FREP7_3 VBIAS FREP7_4 VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfrep7_5 FREP7_4 VBIAS VREP VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsrep7 VREP VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VMID, trip point of 40 inverters of 24 unit pairs, PMOS in VNW, NMOS in VPW
* Every latch precharges READ and its own reference VMIDL from here, so an
* error of VMID at the end of the precharge is common to both latch inputs.
xnvmid0 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid0 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid1 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid1 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid2 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid2 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid3 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid3 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid4 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid4 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid5 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid5 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid6 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid6 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid7 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid7 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid8 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid8 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid9 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid9 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid10 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid10 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid11 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid11 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid12 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid12 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid13 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid13 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid14 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid14 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid15 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid15 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid16 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid16 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid17 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid17 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid18 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid18 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid19 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid19 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid20 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid20 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid21 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid21 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid22 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid22 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid23 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid23 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid24 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid24 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid25 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid25 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid26 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid26 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid27 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid27 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid28 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid28 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid29 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid29 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid30 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid30 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid31 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid31 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid32 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid32 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid33 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid33 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid34 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid34 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid35 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid35 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid36 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid36 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid37 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid37 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid38 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid38 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xnvmid39 VMID VMID VSS VPW sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
xpvmid39 VMID VMID VREP VNW sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.625 as=3.625 pd=32.25 ps=32.25
* about 1 pF against the charge of 16 read lines at each precharge
xcmid VMID VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* VNW target, trip point of a small bank whose own PMOS sit in VNW
xnvt0 VT VT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45
xpvt0 VT VT VREP VNW sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45
xnvt1 VT VT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45
xpvt1 VT VT VREP VNW sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45

* VNW follower, native, drives the wells of every cell and bank
xhnw DNW EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfnw DNW VT VNW VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
* VNW sink, 4 bleed units, about 0.5 uA at tt
xsnw0 VNW VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnw1 VNW VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnw2 VNW VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnw3 VNW VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VPW target, one low-threshold NMOS Vgs under a native diode
* The Vgs is highest at ss_cold and lowest at ff_hot, and the diode takes back
* most of the follower's own Vgs.
xppw1 SPW VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppw2 VPT VBP SPW VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpw VPT VPT VPN VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
* W/L of 80 puts VPW at 0.37 to 0.38 V at ss_cold and 0.31 V at ff_hot. A
* low-threshold device reaches that with a small gate, so VPT is up within
* 1 us of EN. Ten fingers, one device.
xdpw VPN VPN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=10 ad=5.8 as=5.8 pd=11.6 ps=11.6

* VPW follower, native, drives the isolated p-well of every cell and of the VMID bank
xhpw DPW EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfpw DPW VPT VPW VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
* VPW sink, 4 bleed units, which also lifts the follower's Vgs by about 40 mV
xspw0 VPW VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspw1 VPW VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspw2 VPW VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspw3 VPW VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well decoupling, against the kick of 16 read lines on the compact column's wells
* The followers pull VNW and VPW up hard but down only through their bleed, so a
* rise of READ lifts them. The drawn column holds 173 fF of VNW and 59 fF of
* VPW, a third and a fifth of the first drawing's.
xcnw VNW VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=2
xcpw VPW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2

* power-down clamps
xoff0 VBIAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff1 VBLEED EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff2 VMID EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff4 VREP EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff5 VT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff6 VNW EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff7 KICK EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff8 KICKB EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff10 VPN EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff11 VPW EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff9 KS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends akaveil_bias
