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

* core: pnp array, R1, R2 strings, TRIM_REF selector and the OTA pair and mirror, drawn as one cell
XCORE VSS VBG TAIL VO VTAP TR0 TR1 TR2 TR3 TR0B TR1B TR2B TR3B opal_bandgap_core

* dominant pole, 16 pF
XC1 VO VSS sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* metal strap, opened by the loop-gain testbench
RBRK VO VX sky130_fd_pr__res_generic_m1 w=0.5 l=1
* wide enough that VO sits near DA, which keeps the systematic offset low
XMN3 VG VX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* start-up charges VO and TAIL while VBG is low
* L=10 rather than 20 halves the channel charge that SU takes when XMP13 turns on, and charges XC3 in
* time, for about 2 uA more in operation.
XMP13 SU ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 SU VBG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 VDD SU VO VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* TAIL is the pair's well and XMP9 is still off. Without XMN11, VO passes TAIL by about 0.5 V and
* forward-biases XMP12's drain before the mirror turns on.
XMN11 VDD SU TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About 100 fF. ENB falling at enable pulls SU down through XMP13's gate while XMN7 lets go, which
* forward-biased XMN4 and XMN7 by 0.45 to 0.6 V.
XC3 SU VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* enable
XMP14 VG EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 VX ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 SU ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN8 VREF ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds VBG and the R2 strings at VSS while disabled: the turn-off left them floating 0.31 V under VSS
* at slow_cold, which forward-biased every tap switch of the trim tree
XMN12 VBG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF buffer, 10 uA, for the pin meter and the block inputs
XMP15 BA VTAP BT VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XMP16 VREF VFB BT VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XMN9 BA BA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN10 VREF BA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* metal strap in the follower's feedback, opened by the loop-gain testbench
RBUF VREF VFB sky130_fd_pr__res_generic_m1 w=0.5 l=1
.ends opal_bandgap
