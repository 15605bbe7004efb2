.subckt opal_bandgap VDD VSS EN ENB TR0 TR1 TR2 TR3 TR0B TR1B TR2B TR3B VREF IPTAT IB_EA IB_CMP1 IB_CMP2 IB_GD IB_SINK

* PMOS mirror, 400 um2 per 10 uA for IPTAT matching, core device carries both branches
XMP1 VG VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 VBG VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMP3 IPTAT VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bias outputs, 5 uA each
XMP4 IB_EA VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP5 IB_CMP1 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP6 IB_CMP2 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP7 IB_GD VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP8 IB_SINK VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP9 TAIL VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP10 BT VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* branch 1, R2 string with the trim taps and Q1
XR2A_TOP VBG T15 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_15 T15 T14 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_14 T14 T13 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_13 T13 T12 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_12 T12 T11 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_11 T11 T10 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_10 T10 T9 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_9 T9 T8 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_8 T8 T7 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_7 T7 T6 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_6 T6 T5 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_5 T5 T4 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_4 T4 T3 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_3 T3 T2 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_2 T2 T1 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_1 T1 T0 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2A_BOT T0 A VSS sky130_fd_pr__res_high_po w=2 l=265.190
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40

* branch 2, equal R2 string, R1 and the 8x device as separate instances for the common-centroid array
XR2B_TOP VBG U15 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_15 U15 U14 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_14 U14 U13 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_13 U13 U12 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_12 U12 U11 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_11 U11 U10 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_10 U10 U9 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_9 U9 U8 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_8 U8 U7 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_7 U7 U6 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_6 U6 U5 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_5 U5 U4 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_4 U4 U3 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_3 U3 U2 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_2 U2 U1 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_1 U1 U0 VSS sky130_fd_pr__res_high_po w=2 l=3.364
XR2B_BOT U0 B VSS sky130_fd_pr__res_high_po w=2 l=265.190
XR1 B E8 VSS sky130_fd_pr__res_high_po w=4 l=67.016
XQ2 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ9 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* core OTA, PMOS pair at VBE level, 1700 um2 devices for offset
XMP11 DA A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=85 l=20 ad=24.65 as=24.65 pd=170.6 ps=170.6
XMP12 VO B TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=85 l=20 ad=24.65 as=24.65 pd=170.6 ps=170.6
XMN1 DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=85 l=20 ad=24.65 as=24.65 pd=170.6 ps=170.6
XMN2 VO DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=85 l=20 ad=24.65 as=24.65 pd=170.6 ps=170.6
* dominant pole, 16 pF
XC1 VO VSS sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* metal strap, opened by the loop-gain testbench
RBRK VO VX sky130_fd_pr__res_generic_m1 w=0.5 l=1
* wide enough that VO sits near DA, which keeps the systematic offset low
XMN3 VG VX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* start-up charges VO while VBG is low
XMP13 SU ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 SU VBG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 VDD SU VO VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable
XMP14 VG EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 VX ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 SU ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN8 VREF ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap selector on TRIM_REF, about 7.3 mV a step, no current through the switches
XMS1 S1_0 TR0B T0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 S1_0 TR0 T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 S1_1 TR0B T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 S1_1 TR0 T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 S1_2 TR0B T4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 S1_2 TR0 T5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 S1_3 TR0B T6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 S1_3 TR0 T7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9 S1_4 TR0B T8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 S1_4 TR0 T9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS11 S1_5 TR0B T10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS12 S1_5 TR0 T11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS13 S1_6 TR0B T12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS14 S1_6 TR0 T13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS15 S1_7 TR0B T14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS16 S1_7 TR0 T15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS17 S2_0 TR1B S1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS18 S2_0 TR1 S1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS19 S2_1 TR1B S1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS20 S2_1 TR1 S1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS21 S2_2 TR1B S1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS22 S2_2 TR1 S1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS23 S2_3 TR1B S1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS24 S2_3 TR1 S1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS25 S3_0 TR2B S2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS26 S3_0 TR2 S2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS27 S3_1 TR2B S2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS28 S3_1 TR2 S2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS29 VTAP TR3B S3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS30 VTAP TR3 S3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF buffer, 10 uA, for the pin meter and the block inputs
XMP15 BA VTAP BT VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XMP16 VREF VREF BT VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XMN9 BA BA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN10 VREF BA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends opal_bandgap
