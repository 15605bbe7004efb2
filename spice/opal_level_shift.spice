* opal_level_shift: one bit from VCCD to VDD

.subckt opal_level_shift VCCD VDD VSS IN OUT OUTB

* input inverter on VCCD
xmip inb IN VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin inb IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch
* pull-downs see only VCCD on their gates, so they are sized about 10x
* stronger than the long keepers to flip the latch at 1.62 V against 3.6 V
xmnl xb IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnr x inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpl xb x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpr x xb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08

* latch node caps, about 35 fF each
* A falling IN releases xb before inb turns xmnr on, and the floating xb was coupled 0.3 V under VSS.
* x needs the same cap because a slower xb leaves x floating at a rising IN. They add 1 to 2 ns of delay.
xcl xb VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcr x VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* OUT buffer
xmp1 x1 x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 x1 x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 OUT x1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2 OUT x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTB buffer
xmp3 xb1 xb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3 xb1 xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 OUTB xb1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn4 OUTB xb1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends opal_level_shift
