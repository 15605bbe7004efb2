* opal_pump_stage: doubler switches, flying latch, well control and non-overlap drivers
.subckt opal_pump_stage VDD VSS EN ENB CLKP CLKPB PRE PREB CFP CFN VOUT MTG VWELL PH2 PH2B

* Metal of the 20 mA paths, met4 at 0.046 ohm/sq (w x l in um as drawn)
RMVDD VDD vddp sky130_fd_pr__res_generic_m4 w=60 l=100
RMVSS vssp VSS sky130_fd_pr__res_generic_m4 w=60 l=100
RMCFN CFN cfnp sky130_fd_pr__res_generic_m4 w=60 l=100
RM3 CFP m3d sky130_fd_pr__res_generic_m4 w=60 l=100
RMT CFP cfpp sky130_fd_pr__res_generic_m4 w=60 l=100
RMOUT mtd VOUT sky130_fd_pr__res_generic_m4 w=60 l=100

* Power switches
* M1, 5 x 500 um: 1.17 ohm at slow_hot with 3.0 V of gate drive
XM1_1 cfnp m1g vssp VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=0.5 nf=10 ad=73 as=73 pd=503 ps=503
XM1_2 cfnp m1g vssp VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=0.5 nf=10 ad=73 as=73 pd=503 ps=503
XM1_3 cfnp m1g vssp VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=0.5 nf=10 ad=73 as=73 pd=503 ps=503
XM1_4 cfnp m1g vssp VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=0.5 nf=10 ad=73 as=73 pd=503 ps=503
XM1_5 cfnp m1g vssp VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=0.5 nf=10 ad=73 as=73 pd=503 ps=503
* M2 and M3, 8 x 940 um: 1.19 ohm at slow_hot, VSG = VDD
* M3's well is VWELL, which is never below CFP or VDD. The body effect raises M3 to about 1.7 ohm,
* which costs well under 1 % of efficiency, and the switching edges no longer kick a well of its own.
XM2_1 cfnp m2g vddp VDD sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM2_2 cfnp m2g vddp VDD sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM2_3 cfnp m2g vddp VDD sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM2_4 cfnp m2g vddp VDD sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM2_5 cfnp m2g vddp VDD sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM2_6 cfnp m2g vddp VDD sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM2_7 cfnp m2g vddp VDD sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM2_8 cfnp m2g vddp VDD sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM3_1 m3d fl vddp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM3_2 m3d fl vddp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM3_3 m3d fl vddp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM3_4 m3d fl vddp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM3_5 m3d fl vddp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM3_6 m3d fl vddp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM3_7 m3d fl vddp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
XM3_8 m3d fl vddp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=940 l=0.5 nf=20 ad=136 as=136 pd=946 ps=946
* MT, 200 fingers of the 21 um replica finger: about 45 mA at VSG 1.4 V at slow_hot
XMT_1 mtd MTG cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=840 l=0.5 nf=40 ad=122 as=122 pd=852 ps=852
XMT_2 mtd MTG cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=840 l=0.5 nf=40 ad=122 as=122 pd=852 ps=852
XMT_3 mtd MTG cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=840 l=0.5 nf=40 ad=122 as=122 pd=852 ps=852
XMT_4 mtd MTG cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=840 l=0.5 nf=40 ad=122 as=122 pd=852 ps=852
XMT_5 mtd MTG cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=840 l=0.5 nf=40 ad=122 as=122 pd=852 ps=852

* VWELL hold
* 200 pF keeps the phase-1 droop (MTG pull-up, about 20 pC) near 0.1 V. Its bottom plate sits on
* VDD, so VWELL rides up with the supply ramp and MT's gate cannot drag it while precharge starts.
* The first phase-2 edge after every enable lifts VWELL to the CFP peak through MH (soft first edge).
XCHOLD VWELL VDD sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* Well pre-bias, cut off by its own gate while VOUT is above VDD
* With EN low and VOUT a little under VDD (2.3 V at 3.0 V) XPB is only just under threshold, and
* it must still beat the junction leakage that floats VWELL under VDD (0.30 V at slow_cold with a
* 0.42/20 device), so it is wide and short. XRWELL, about 1 Mohm, then sets the bleed of the held
* well to about 4 uA in RUN and while EN is low with VOUT charged.
XRWELL VDD wpb VSS sky130_fd_pr__res_high_po w=1 l=3000
XPB wpb VOUT VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Flying nodes at rest
* During the VDD ramp, before the logic works, leakage floated CFN and CFP up together until M1
* dragged them down, and M3's gate rode up with its well. XRCFN holds CFN at VSS and XRFL holds
* M3's gate at CFN. XRFL draws about 60 uA from the flying capacitor in phase 2.
XRCFN cfnp VSS VSS sky130_fd_pr__res_high_po w=1 l=600
* 60 pF: with no load current M2's gate-drain capacitance kicked the floating pair 0.4 V up when
* M2 turned off, past VDD and VWELL, and in the dead time before phase 2 M3's gate charge, drawn
* from the floating pair, pulled CFN 0.3 V under VSS with 20 pF
XCFN cfnp VSS sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XRFL fl cfnp VSS sky130_fd_pr__res_high_po w=1 l=150

* Flying latch, supplied across the flying capacitor
* LB1 is weak so that the level set below wins in a static phase 2. The latch's PMOS wells are on
* VWELL, which is never below CFP: during the VDD ramp M3's gate drags LAI and LA above CFP.
XLA1 la lb cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLA2 la lb cfnp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB1 lb la cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLB2 lb la cfnp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Latch set, cascoded to VSS because the latch rides up to 2 VDD
* KA pulls LA down through phase 1, when CFN is at VSS anyway. The strong LB set KC acts only
* between M1 off and M2 on, while CFN is still low. KB keeps a weak level through phase 2.
XKA1 la VDD ka VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKA2 ka s3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKB1 lb VDD kb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKB2 kb s3b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKC1 lb VDD kc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKC2 kc kcg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kcg = NOR(s3, f1c), high from M1 off until f1 falls
XKGP1 kgn f1c VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKGP2 kcg s3 kgn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKGN1 kcg s3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKGN2 kcg f1c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode midpoints, wire estimate
CKA ka VSS 5f
CKB kb VSS 5f
CKC kc VSS 5f
CPF pf VSS 5f

* M3 gate driver across the flying capacitor
* well on VWELL too: XI3BP's gate-drain capacitance lifts LAI with M3's gate during the VDD ramp
XI3AP lai la cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XI3AN lai la cfnp VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 1200 um in two halves, so that FL follows CFP down at the phase-1 edge
* Their well is VWELL, not CFP. M3's gate lags CFP by a few tenths of a volt as CFP falls at the
* phase-1 edge, which forward-biased the drain junction of a well on CFP (0.27 V at fast_hot).
XI3BP fl lai cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=12 ad=87 as=87 pd=603 ps=603
XI3BP2 fl lai cfpp VWELL sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=12 ad=87 as=87 pd=603 ps=603
XI3BN fl lai cfnp VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=2 ad=14.5 as=14.5 pd=101 ps=101

* Holds M3 on during precharge and while EN is low, when the flying capacitor may be empty
* It lets go together with KA, so it never fights the phase-2 set when precharge ends.
XPF1 fl VDD pf VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPF2 pf PRE pf2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPF4 pf ENB pf2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPF3 pf2 s3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 50 fF on the NMOS stack nodes here and below: gate edges coupled them 0.3 to 0.42 V under VSS
XCPF2 pf2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Phase requests
* a = NOR(CLKPB, PRE, ENB)
* With EN low the stage rests in phase 1 (M1 and M3 on), which keeps the flying capacitor
* charged to VDD and the flying latch supplied. MT stays off.
XAP0 an0 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XAP1 an1 CLKPB an0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XAP2 a PRE an1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XAN0 a ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The stack nodes float while CLKPB holds XAP1 off, and ENB rising when EN falls kicked AN0 0.5 V
* above VDD through XAP0's overlap. About 70 fF on each keeps the kick near 0.1 V.
XCA0 an0 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCA1 an1 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XAN1 a CLKPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN2 a PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ab = NAND(CLKP, PREB)
XBP1 ab CLKP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 ab PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1 ab CLKP bn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 bn1 PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBN bn1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Non-overlap
* p1 = NOR(a, f2)
XP1P2 p1n2 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1P3 p1 f2 p1n2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1N2 p1 a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1N3 p1 f2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p2 = NOR(ab, ENB, f1)
XP2P1 p2n1 ab VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XP2P2 p2n2 ENB p2n1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XP2P3 p2 f1 p2n2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
* 70 fF on each stack node for the same reason as AN0 and AN1
XCP2A p2n1 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCP2B p2n2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XP2N1 p2 ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2N2 p2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2N3 p2 f1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M1 driver, taper 4
XD1AP d1a p1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1AN d1a p1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1BP d1b d1a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XD1BN d1b d1a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XD1CP d1c d1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=2 ad=9.3 as=9.3 pd=65 ps=65
XD1CN d1c d1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=9.3 as=9.3 pd=65 ps=65
* M1 turns on over a few ns so that M3's gate can follow the flying pair down
XD1DP m1g d1c VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 nf=4 ad=18.6 as=18.6 pd=129 ps=129
XD1DN m1g d1c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=128 l=0.5 nf=4 ad=18.6 as=18.6 pd=129 ps=129

* M2 driver, taper 3
XD2AP d2a p2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2AN d2a p2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2BP d2b d2a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XD2BN d2b d2a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XD2CP d2c d2b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.4 as=10.4 pd=72.6 ps=72.6
XD2CN d2c d2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.6 ps=36.6
XD2DP d2d d2c VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=108 l=0.5 nf=2 ad=15.7 as=15.7 pd=109 ps=109
XD2DN d2d d2c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.5 nf=2 ad=7.8 as=7.8 pd=55 ps=55
XD2EP m2g d2d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.5 nf=8 ad=46 as=46 pd=322 ps=322
XD2EN m2g d2d d2s VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=4 ad=23 as=23 pd=161 ps=161
XD2ES d2s firstb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=8 ad=46 as=46 pd=322 ps=322
* 1 pF: with XD2ES off, the falling M2 drive coupled D2S 0.44 V under VSS through XD2EN when EN fell
XCD2S d2s VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about 80 uA: on the first edge M2's gate crosses its Miller plateau slowly, so CFN rises in
* about 60 ns and MH can carry VWELL up with CFP. Much weaker, and M2's gate does not reach PH2's
* threshold within the phase at slow_hot.
XD2W m2g d2d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* First phase 2 after EN or PRE, cleared once PH2 rises
* NAND latch: first = NAND(frs, firstb), firstb = NAND(PH2B, first)
XFRP1 first frs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFRP2 first firstb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFRN1 first frs frn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFRN2 frn1 firstb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF on FRN1 and FIRSTB: EN's fall coupled FRN1 0.35 V under VSS and FIRSTB 0.3 V over VDD
XCFR frn1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFB firstb VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XFSP1 firstb PH2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFSP2 firstb first VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFSN1 firstb PH2B fsn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFSN2 fsn1 first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCFS fsn1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* frs = NOR(ENB, PRE)
XSRP1 srn ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRP2 frs PRE srn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRN1 frs ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN2 frs PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M2 off sense: high threshold, so f2 stays high until M2's gate is near VDD
XF2AP f2a m2g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XF2AN f2a m2g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XF2BP f2b f2a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2BN f2b f2a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 fF against the fast F2A edge coupled past VDD
XCF2B f2b VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XF2CP f2 f2b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um holds F2 at VSS against the coupling of its load's edges
XF2CN f2 f2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Latch set timing, taken after M1's gate so that M3 turns on only once CFN is low
XS3AP s3b m1g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3AN s3b m1g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3BP s3 s3b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3BN s3 s3b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* M3 off delay: f1 falls about 10 ns after s3, covering the flip and M3's gate rise
* An RC sets the delay, because long-L inverters coupled their inputs above VDD.
XF1AP f1a s3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1AN f1a s3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF1 f1a f1r VSS sky130_fd_pr__res_high_po w=1 l=100
XCF1 f1r VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XF1BP f1b f1r VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1BN f1b f1r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1CP f1c f1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1CN f1c f1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1DP f1 f1c VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1DN f1 f1c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Phase-2 level for the gate drive
XPHAP PH2 m2g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPHAN PH2 m2g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHBP PH2B PH2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPHBN PH2B PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends opal_pump_stage
