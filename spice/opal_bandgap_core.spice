.subckt opal_bandgap_core VSS VBG TAIL VO VTAP TR0 TR1 TR2 TR3 TR0B TR1B TR2B TR3B

* every bar at 2.85 um, a width that Magic's generator draws, with lengths that keep the 2 um and 4 um resistances
* branch 1, taps T0 to T15 for TRIM_REF
XR2A_TOP VBG T15 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_15 T15 T14 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_14 T14 T13 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_13 T13 T12 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_12 T12 T11 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_11 T11 T10 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_10 T10 T9 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_9 T9 T8 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_8 T8 T7 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_7 T7 T6 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_6 T6 T5 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_5 T5 T4 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_4 T4 T3 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_3 T3 T2 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_2 T2 T1 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2A_1 T1 T0 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
* lower part as eight bars, interleaved with branch 2 around R1 in the array
XR2A_BOT8 T0 A7 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2A_BOT7 A7 A6 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2A_BOT6 A6 A5 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2A_BOT5 A5 A4 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2A_BOT4 A4 A3 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2A_BOT3 A3 A2 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2A_BOT2 A2 A1 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2A_BOT1 A1 A VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40

* branch 2, the same string with its taps left open
XR2B_TOP VBG U15 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_15 U15 U14 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_14 U14 U13 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_13 U13 U12 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_12 U12 U11 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_11 U11 U10 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_10 U10 U9 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_9 U9 U8 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_8 U8 U7 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_7 U7 U6 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_6 U6 U5 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_5 U5 U4 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_4 U4 U3 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_3 U3 U2 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_2 U2 U1 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_1 U1 U0 VSS sky130_fd_pr__res_high_po w=2.85 l=5.30
XR2B_BOT8 U0 B7 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2B_BOT7 B7 B6 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2B_BOT6 B6 B5 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2B_BOT5 B5 B4 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2B_BOT4 B4 B3 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2B_BOT3 B3 B2 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2B_BOT2 B2 B1 VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR2B_BOT1 B1 B VSS sky130_fd_pr__res_high_po w=2.85 l=46.21
XR1 B E8 VSS sky130_fd_pr__res_high_po w=2.85 l=47.39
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
.ends opal_bandgap_core
