* opal_gate_drive: phase-2 current control of the transfer switch MT
.subckt opal_gate_drive VDD VSS EN ENB IB VREF VEA SOFT SOFTB LEDFF LEDFFB PRE PREB CFP VOUT MTG VWELL PH2 PH2B
+ LEDSNS VOV VFL

* Bias
XB0 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1 pb IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Soft-start and precharge current, 80 x IB = 400 uA, 80 mA in MT
XSS ss1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=1 nf=80 ad=46 as=46 pd=343 ps=343
XSSW isum ssen ss1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* V-I converter, gm about 1/RVI; lengthen RVI to lower gm
XVI vid VEA vis VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=1 nf=8 ad=23 as=23 pd=162 ps=162
XRVI vis VSS VSS sky130_fd_pr__res_high_po w=4 l=8
XVS1 isum vien vid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XVS2 VDD vienb vid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Floor of the error amplifier's zero capacitor, while the converter is enabled
* XVFR is one 20 um finger of XVI at 0.6 uA, so VFR is the VEA at which XVI carries about 5 uA;
* its share of RVI would drop about 4 mV, so it has none. The error amplifier's follower is a fifth
* of XVFS. Only in RUN: a floor held through RAMP raised NZ and the start-up overshoot.
XVFP VFL pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVFS VFL VFL vfr VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVFR vfr vfr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVFD VFL vienb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LED feed-forward, the sink's sense voltage across RFF
* LEDSNS is the top of the sink's RS, about 0.1 to 0.15 V at 20 mA and zero with the LED open, so
* the feed-forward follows the LED current that flows. The PMOS pair keeps about 0.6 V of drain
* headroom at that common mode, with its wells on VDD.
XFT ftail pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* 160 um2 pair and 64 um2 mirror for an offset of about 1.3 mV sigma
XFPA fa LEDSNS ftail VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
XFPB fo fr ftail VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
XFNA fa fa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
XFNB fo fa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
XCFF fo VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* wide and short, so its gate stays about 0.8 V under the pair's tail
XFF ffd fo fr VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=2 ad=11.6 as=11.6 pd=81 ps=81
* about 140 uA at 20 mA, 70 % of the 20.2 mA need at fast_hot, where it is largest, and 38 to 57 %
* elsewhere, so the loop always adds current through the V-I converter, which cannot subtract
XRFF fr VSS VSS sky130_fd_pr__res_high_po w=8 l=18.5
* 10 uA into RFF holds FR about 8 mV up, so the pair's offset cannot turn XFF on with no LED current
XFO fr pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* the over-voltage comparator takes it all away
XFOV fo ov VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1 isum ffen ffd VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XFS2 VDD ffenb ffd VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Phase-2 steering and high-voltage cascode
XPE1 xc phen isum VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPE2 VDD phenb isum VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XCAS MTG VDD xc VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* MT replica, one 21 um finger of MT
XMR MTG MTG CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 ad=6.1 as=6.1 pd=42.6 ps=42.6

* MTG pull-up to VWELL
* Its gate PUG is pulled to CFP only during the MH pulse, so XPU stays on through the phase-2 edge
* (MT's gate-source capacitance cannot kick MTG above VWELL) and stays off while CFP sags under
* load. XPD brings PUG down with CFP at the phase-1 edge, and XRPU only sets its DC level.
XPU MTG pug VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=4 ad=35 as=35 pd=242 ps=242
XPC pug nh CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPD CFP CFP pug VWELL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRPU CFP pug VWELL sky130_fd_pr__res_high_po w=0.35 l=1000
* 0.4 pF holds PUG to VWELL when XPR lifts MTG at the end of PRECHARGE (XPU's gate-drain
* capacitance kicked it 0.27 V above VWELL)
XCPU pug VWELL sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* holds MTG at VWELL while MH is on, so MT stays off until VWELL has taken the CFP peak
XPU2 MTG nh VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=121 ps=121

* MTG return at the end of PRECHARGE
* PRECHARGE leaves MTG about 1.5 V under VWELL, and with CFP near VWELL XPU cannot lift it, so MT
* went on drawing from CFP through RAMP's first phase 1 and dragged the flying pair, CFN under VSS,
* in the dead time. XPR ties MTG to VWELL while fsk is high (PRE or EN released, no PH2 yet).
* The 20 uA sink across XRRG (150 kohm) limits XPR's gate drive to about 3 V.
XPR MTG rg VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=121 ps=121
XRRG VWELL rg VWELL sky130_fd_pr__res_high_po w=1 l=450
* ties RG to VWELL against the phase edges, and clamps XPR's gate when VWELL steps up under it
XCRG rg VWELL sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRGD rg rg VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRC rg VDD nrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRS nrc fsk nrs VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRI nrs IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.3 ps=18.3

* VWELL charge from CFP in phase 2
* VWELL holds the CFP peak. A 1 mA pulse at the start of phase 2 turns MH on while CFP is at its
* peak, and NHU2 takes NH back to VWELL within about 20 ns, so VWELL does not follow CFP's sag.
* NHU holds NH at VWELL until CFP is within about a threshold of VWELL, so MH never connects the
* held well to a low CFP. NHD limits MH's gate drive.
XMH_1 VWELL nh CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201
XMH_2 VWELL nh CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201
XNHU nh CFP VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* about 400 uA once VWELL is above VDD, with XRNH holding NH while VWELL is near VDD
XNHU2 nh VDD VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNH VWELL nh VWELL sky130_fd_pr__res_high_po w=1 l=900
XNHD nh nh CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* ties NH to VWELL against the CFP edge coupled through MH
XCNH nh VWELL sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* pulse and first-edge sink, about 1 mA
XNPC nh VDD npc VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XNPS npc pls nps VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XNFS npc fskx nps VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XNPI nps IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=800 l=1 nf=32 ad=116 as=116 pd=850 ps=850

* First phase 2 after EN or PRE, the same latch as in the pump stage
* The sink holds MH on from RAMP's first phase 1 until the soft first edge has ended.
* NAND latch: first = NAND(frs, firstb), firstb = NAND(PH2B, first), fsk = first and EN and PREB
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
* 50 fF on each NMOS stack node: gate edges coupled them 0.3 to 0.44 V under VSS while they floated
XCFS fsn1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* frs = NOR(ENB, PRE)
XSRP1 srn ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRP2 frs PRE srn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRN1 frs ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN2 frs PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFKP1 fskb first VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFKP2 fskb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFKP3 fskb PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFKN1 fskb first fkn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFKN2 fkn1 EN fkn2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFKN3 fkn2 PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCFK1 fkn1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFK2 fkn2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PREB's edge through XFKP3 kicked FSKB 0.27 V above VDD
XCFKB fskb VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFKI fsk fskb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFKJ fsk fskb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CFP reaching VWELL, for the first-edge sink
* The first-edge sink waits until CFP has passed VWELL. Before that it would drain the flying pair,
* which floats until M2 conducts, and after a re-enable, with VWELL just above VOUT, MH would drag
* the well down under VOUT. XCS matches the diode XWD and its load sinks twice the reference, so
* CS rises as CFP passes VWELL by about 80 mV.
XWD vw2 vw2 VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWDC vw2 VDD wdc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA, only in the first phase, since VWELL has no source of its own before it
XWDS wdc fsk wds VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWDI wds IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds VW2 against the CFP edge coupled through XCS
XCWD vw2 VWELL sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCS csh vw2 CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCSP csh hv csx VWELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XCSP's gate at VDD/2 keeps CSH above about 2.5 V and CFP within 5.4 V of the gate at 3.6 V
XRHV1 VDD hv VSS sky130_fd_pr__res_high_po w=1 l=1000
XRHV2 hv VSS VSS sky130_fd_pr__res_high_po w=1 l=1000
XCSC csx VDD cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA
XCSI cs IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* fskx = fsk and cs
XCXP1 fskxb fsk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCXP2 fskxb cs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCXN1 fskxb fsk cxn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCXN2 cxn cs VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCX cxn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCXI fskx fskxb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCXJ fskx fskxb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Static phase 2 hold
* Once PH2 has been high for about 3 us, a 150 uA sink turns MHS on and ties VWELL to CFP. A
* clocked phase 2 never lasts long enough to reach it. MHS has its own gate, so XPU2 leaves MT
* free in the held state.
XMHS VWELL ns CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNSU ns CFP VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 50 uA
XNSU2 ns VDD VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNS VWELL ns VWELL sky130_fd_pr__res_high_po w=1 l=900
XNSD ns ns CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNS ns VWELL sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRHD PH2 hd VSS sky130_fd_pr__res_high_po w=1 l=1000
XCHD hd VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XHDR hd PH2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD1P hdb hd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD1N hdb hd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHD2P hdl hdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD2N hdl hdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLC ns VDD nlc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLS nlc hdl nls VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLI nls IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=8 ad=17.4 as=17.4 pd=135 ps=135

* MH pulse, about 20 ns from the phase-2 edge
XQ1P q1 PH2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1N q1 PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRQ q1 qr VSS sky130_fd_pr__res_high_po w=1 l=100
XCQ qr VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XQ2P q2 qr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2N q2 qr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3P q2b q2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ3N q2b q2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pls = PH2 and q2b
XQ4P1 plsb PH2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ4P2 plsb q2b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ4N1 plsb PH2 q4n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ4N2 q4n q2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ5P pls plsb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ5N pls plsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VWELL keeper to VOUT, for a stopped pump
* Kept weak on purpose: with VWELL held above VOUT in phase 1 it conducts backwards, and a
* strong device would dump the hold charge into VOUT every cycle.
XMW2 VWELL CFP VOUT VWELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Enables
* orph = PH2 or PRE
XL1P1 orph PH2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1P2 orph PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1N1 orph PH2B l1n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1N2 l1n PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF on these stack nodes too: during the VDD ramp EN and the phase signals coupled them 0.3 V under VSS
XCL1 l1n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* phenb = NAND(EN, orph)
XL2P1 phenb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2P2 phenb orph VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2N1 phenb EN l2n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2N2 l2n orph VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL2 l2n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL3P phen phenb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um holds PHEN at VSS against XPE1's gate-drain coupling
XL3N phen phenb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vienb = NAND(EN, SOFTB, PREB)
XL4P1 vienb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4P2 vienb SOFTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4P3 vienb PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4N1 vienb EN l4n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL4N2 l4n1 SOFTB l4n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL4N3 l4n2 PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCL41 l4n1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCL42 l4n2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* strong enough that the steering edges coupled through XVS1 do not lift VIEN past VDD
XL5P vien vienb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XL5N vien vienb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ffen = NOR(vienb, LEDFFB)
XL6P1 l6p vienb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6P2 ffen LEDFFB l6p VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the stack node floats while LEDFFB holds XL6P2 off; 70 fF keeps VIENB's edge from kicking it over VDD
XCL6 l6p VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XL6N1 ffen vienb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6N2 ffen LEDFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7P ffenb ffen VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7N ffenb ffen VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ssen = EN and (SOFT or PRE)
XL8P1 orss SOFTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8P2 orss PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8N1 orss SOFTB l8n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8N2 l8n PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL8 l8n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL9P1 ssenb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9P2 ssenb orss VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9N1 ssenb EN l9n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9N2 l9n orss VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL9 l9n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* the same for SSEN and XSSW
XL10P ssen ssenb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XL10N ssen ssenb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Over-voltage comparator
* OV rises once the divider's VOV tap passes VREF (VOUT about 4.87 V) and removes the feed-forward.
XOB ibov pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XOV VDD VSS VDD EN ENB ibov VOV VREF ov opal_comparator

.ends opal_gate_drive
