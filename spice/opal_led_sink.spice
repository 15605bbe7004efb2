* opal_led_sink

.subckt opal_led_sink VDD VSS EN ENB IB IPTAT LED T0 T1 T2 T3 T0B T1B T2B T3B NS

* bias mirrors from IB
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.4 pF: the bandgap's mirror gate, falling as it starts, coupled IB 0.34 V under VSS before the
* diode conducted
xcib IB VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xmb1 nbp IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb nbp nbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt tail nbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA tail
xmpl drvp nbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 30 uA second stage
xmpc ncg nbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 60 uA cascode replica
xmpp vpb nbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate
* The replica runs about a third denser than MC, so nx sits near the 0.23 V
* across xrcs even with the low IB of slow_cold and MS keeps enough drain
* voltage for loop gain. We spend 60 uA here because MC's gate charge at
* turn-on pulled a 20 uA replica down for about 2 us, and the LED current
* followed it with a 2 % tail.
xmcr ncg ncg ncs VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xrcs ncs VSS VSS sky130_fd_pr__res_high_po w=3 l=34.2
xccg ncg VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* pre-bias while EN is low
* The gate of MS sits at about 0.15 V, low enough for under 0.5 uA of LED
* current at fast_hot. The first stage is held at its own operating point and
* the second stage is cut, so the turn-on starts from a balanced amplifier.
xrpb vpb VSS VSS sky130_fd_pr__res_high_po w=1 l=85
xmsw drv ENB vpb VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsh n1 ENB n1d VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier, first stage
* 1000 um2 pair and 800 um2 load for an offset near 0.3 mV sigma against VSET = 100 mV
xm1 n1d ns tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xm2 n1 vset tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xm3 n1d n1d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm4 n1 n1d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58

* second stage and Miller compensation
xm5 drv n1 n5s VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm5e n5s EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpe drv ENB drvp VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrz n1 nz VSS sky130_fd_pr__res_high_po w=1 l=14.2
xcc nz drv sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* isolation resistor to the gate of MS
* Also the loop testbench's injection point, so keep it in series.
xrg drv gms VSS sky130_fd_pr__res_high_po w=1 l=2

* LED current path
* metal from the LED pad to MC, met4 20 um wide and 240 um long
rmt LED nd sky130_fd_pr__res_generic_m4 w=20 l=240
* MC: 4000 um stays saturated near 0.2 V at 20 mA
xmc0 nd ncg nx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xmc1 nd ncg nx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xmc2 nd ncg nx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
xmc3 nd ncg nx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=2000.58 ps=2000.58
* MS: 1600 um keeps it in deep triode with its gate under 2 V once trimmed
xms0 nx gms ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=8 ad=232 as=232 pd=1600.58 ps=1600.58
xms1 nx gms ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=8 ad=232 as=232 pd=1600.58 ps=1600.58
* RS: 5 ohm of met1, 12 um wide for 20 mA
rs ns nrb sky130_fd_pr__res_generic_m1 w=12 l=484
* metal from RS to the VSS pad, met4 20 um wide and 120 um long
rmb nrb VSS sky130_fd_pr__res_generic_m4 w=20 l=120

* RSET string
* returns to the bottom of RS, so the VSS wiring drop stays out of the set voltage
* geometric taps of 3.5 % from 7.59 kohm (code 0) to 12.72 kohm (code 15), wide enough for the process spread of RS against res_high_po
xr0 tap0 nrb VSS sky130_fd_pr__res_high_po w=1 l=22.22
xr1 tap1 tap0 VSS sky130_fd_pr__res_high_po w=5.73 l=3.408
xr2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=5.73 l=3.572
xr3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=5.73 l=3.742
xr4 tap4 tap3 VSS sky130_fd_pr__res_high_po w=5.73 l=3.918
xr5 tap5 tap4 VSS sky130_fd_pr__res_high_po w=5.73 l=4.100
xr6 tap6 tap5 VSS sky130_fd_pr__res_high_po w=5.73 l=4.288
xr7 tap7 tap6 VSS sky130_fd_pr__res_high_po w=5.73 l=4.483
xr8 tap8 tap7 VSS sky130_fd_pr__res_high_po w=5.73 l=4.684
xr9 tap9 tap8 VSS sky130_fd_pr__res_high_po w=5.73 l=4.893
xr10 tap10 tap9 VSS sky130_fd_pr__res_high_po w=5.73 l=5.109
xr11 tap11 tap10 VSS sky130_fd_pr__res_high_po w=5.73 l=5.333
xr12 tap12 tap11 VSS sky130_fd_pr__res_high_po w=5.73 l=5.564
xr13 tap13 tap12 VSS sky130_fd_pr__res_high_po w=5.73 l=5.804
xr14 tap14 tap13 VSS sky130_fd_pr__res_high_po w=5.73 l=6.052
xr15 IPTAT tap14 VSS sky130_fd_pr__res_high_po w=5.73 l=6.309

* tap selector
* binary tree into the amplifier gate, so no switch carries string current
xs00l a0 T0B tap0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs00h a0 T0 tap1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs01l a1 T0B tap2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs01h a1 T0 tap3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs02l a2 T0B tap4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs02h a2 T0 tap5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs03l a3 T0B tap6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs03h a3 T0 tap7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs04l a4 T0B tap8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs04h a4 T0 tap9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs05l a5 T0B tap10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs05h a5 T0 tap11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs06l a6 T0B tap12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs06h a6 T0 tap13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs07l a7 T0B tap14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs07h a7 T0 IPTAT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10l b0 T1B a0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10h b0 T1 a1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11l b1 T1B a2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11h b1 T1 a3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs12l b2 T1B a4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs12h b2 T1 a5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs13l b3 T1B a6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs13h b3 T1 a7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs20l c0 T2B b0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs20h c0 T2 b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs21l c1 T2B b2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs21h c1 T2 b3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs30l vset T3B c0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs30h vset T3 c1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends opal_led_sink
