* opal_gate_drive: phase-2 current control of the transfer switch MT
.subckt opal_gate_drive VDD VSS EN ENB IB VREF VEA SOFT SOFTB LEDFF LEDFFB PRE PREB CFP VOUT MTG VWELL PH2 PH2B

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

* LED feed-forward, VREF across RFF
XFT ftail pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XFPA fa VREF ftail VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XFPB fo fr ftail VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XFNA fa fa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFNB fo fa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCFF fo VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XFF ffd fo fr VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XRFF fr VSS VSS sky130_fd_pr__res_high_po w=2 l=40
XFS1 isum ffen ffd VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XFS2 VDD ffenb ffd VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Phase-2 steering and high-voltage cascode
XPE1 xc phen isum VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPE2 VDD phenb isum VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XCAS MTG VDD xc VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* MT replica, one 21 um finger of MT
XMR MTG MTG CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 ad=6.1 as=6.1 pd=42.6 ps=42.6

* MTG pull-up to VWELL, gated by CFP
* It lets go only once CFP has risen to within a threshold of VWELL, so MT stays off through the
* phase-2 edge. Its gate-source voltage is VWELL - CFP, one VDD in phase 1.
XPU MTG CFP VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=121 ps=121

* VWELL charge from CFP in phase 2
* VWELL holds the CFP peak. A 300 uA pulse at the start of phase 2 turns MH on while CFP is at
* its peak, and NHU2 takes NH back to VWELL afterwards, so VWELL does not follow CFP's sag.
* NHU holds NH at VWELL until CFP is within about 2 V of VWELL, so MH never connects the held
* well to a low CFP. NHD limits MH's gate drive.
XMH_1 VWELL nh CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201
XMH_2 VWELL nh CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201
XNHU nh CFP VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* about 50 uA
XNHU2 nh VDD VWELL VWELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNHD nh nh CFP VWELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties NH to VWELL against the CFP edge coupled through MH
XCNH nh VWELL sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 20 uA in precharge, so MH holds VWELL at CFP while HB falls
XNHC nh VDD nhc VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNHS nhc PRE nhs VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNHI nhs IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4 ad=2.3 as=2.3 pd=18 ps=18
XNPC nh VDD npc VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNPS npc pls nps VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNPI nps IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=16 ad=35 as=35 pd=270 ps=270

* Static phase 2, MH held on
* Once PH2 has been high for about 3 us, a 150 uA sink beats NHU2 and MH ties VWELL to CFP.
* A clocked phase 2 never lasts long enough to reach it.
XRHD PH2 hd VSS sky130_fd_pr__res_high_po w=1 l=1000
XCHD hd VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XHDR hd PH2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD1P hdb hd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD1N hdb hd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHD2P hdl hdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD2N hdl hdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLC nh VDD nlc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLS nlc hdl nls VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLI nls IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=8 ad=17.4 as=17.4 pd=135 ps=135

* MH pulse, about 40 ns from the phase-2 edge
XQ1P q1 PH2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1N q1 PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRQ q1 qr VSS sky130_fd_pr__res_high_po w=1 l=100
XCQ qr VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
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
* phenb = NAND(EN, orph)
XL2P1 phenb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2P2 phenb orph VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2N1 phenb EN l2n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2N2 l2n orph VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3P phen phenb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3N phen phenb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vienb = NAND(EN, SOFTB, PREB)
XL4P1 vienb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4P2 vienb SOFTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4P3 vienb PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4N1 vienb EN l4n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL4N2 l4n1 SOFTB l4n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL4N3 l4n2 PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL5P vien vienb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5N vien vienb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ffen = NOR(vienb, LEDFFB)
XL6P1 l6p vienb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6P2 ffen LEDFFB l6p VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6N1 ffen vienb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6N2 ffen LEDFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7P ffenb ffen VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7N ffenb ffen VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ssen = EN and (SOFT or PRE)
XL8P1 orss SOFTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8P2 orss PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8N1 orss SOFTB l8n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8N2 l8n PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9P1 ssenb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9P2 ssenb orss VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9N1 ssenb EN l9n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9N2 l9n orss VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL10P ssen ssenb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL10N ssen ssenb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends opal_gate_drive
