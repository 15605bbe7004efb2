.subckt opal_comparator VDD VSS VCCD EN ENB IB INP INN OUT

* bias
XMN1 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 TAIL PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
XMP3 DA INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2.5 ad=16.24 as=16.24 pd=112.6 ps=112.6
XMP4 O1 INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=2.5 ad=16.24 as=16.24 pd=112.6 ps=112.6
XMN3 DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN4 O1 DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hysteresis, 0.3 uA steered to the side that holds the present state (about 2 x 0.3 uA / gm)
XMN5 HA IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN6 HO IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN7 DA O3 HA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN8 O1 O2 HO VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gain stage, 2.5 uA load
XMN9 O2 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 O2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6 O3 O2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN10 O3 O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverter on VCCD, thick-oxide devices because O2 swings to VDD
XMP7 OUT O2 VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN11 OUT O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable, with O2 held high so OUT is low
* The pair and its mirror stay biased while IB flows, so an enable finds them settled. Starting the
* tail with the enable let O1 rise before the mirror caught up, and the hysteresis then held a
* false trip whenever the input sat inside its window.
XMN12 O1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 O2 EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends opal_comparator
