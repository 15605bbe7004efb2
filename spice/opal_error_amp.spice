.subckt opal_error_amp VDD VSS EN ENB IB VREF VOUT VEA VPRE VPG VOV VFL

* bias
XMN1 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 TAIL PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, 140 um2 a device for offset, VFB on the inverting side
* 2.5 uA tail and L = 5 give about 18 uA/V and 18 Mohm, so RZ can be large and CZ small
XMP3 DA VREF TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=28 l=5 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMP4 VEA VFB TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=28 l=5 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMN3 DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN4 VEA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* type II network
* RZ 1.2 Mohm, mid-band gain gm x RZ of about 22
XRZ VEA NZ VSS sky130_fd_pr__res_high_po w=1 l=3693
* CZ 66 pF, zero at 2 kHz
* The zero sits far below a quarter of crossover because the pump's gain at 0 mA is uncertain.
* Average current rises steeply once ICTRL can slew MT's gate within phase 2, and a zero this low
* keeps the margin whether the 0 mA crossover lands at 6 kHz or 30 kHz.
XCZ NZ VSS sky130_fd_pr__cap_mim_m3_1 w=182 l=182
* CP 0.1 pF, with the gate-drive input it filters the 1 MHz ripple on VEA
XCP VEA VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* floor of the zero capacitor
* The V-I converter can only add current, so with VOUT above target at 0 mA the amplifier would
* integrate NZ down to VSS, and the next load would wait for VEA to climb back through the
* converter's threshold. While the converter is enabled, the gate drive sets VFL so that this
* follower holds NZ near the VEA at which the converter carries about 5 uA, inside the pump's dead
* zone (no output below about 15 uA). It gives about 0.1 uA with NZ at the floor and about 10 nA
* at the 0 mA operating point, 60 to 90 mV above it, so the amplifier's offset moves by about 0.5 mV.
XMN8 VDD VFL NZ VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
XMP5 PB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 VEA ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VOUT divider, 200 uA at 4.75 V, always connected
* segments of equal width and similar length so heads and bodies track
XRD1 VOUT D1 VSS sky130_fd_pr__res_high_po w=2 l=16.686
XRD2 D1 D2 VSS sky130_fd_pr__res_high_po w=2 l=16.686
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=2 l=16.686
XRD4 D3 VPRE VSS sky130_fd_pr__res_high_po w=2 l=16.686
XRD5 VPRE D5 VSS sky130_fd_pr__res_high_po w=2 l=16.582
XRD6 D5 VPG VSS sky130_fd_pr__res_high_po w=2 l=16.582
XRD7 VPG VFB VSS sky130_fd_pr__res_high_po w=4 l=1.051
* VOV sits 2 % under VFB, so the over-voltage comparator's centre is at VOUT = 4.85 V and it
* trips near 4.87 V, clear of the 4.85 V that VOUT reaches at 0 mA after a start-up or re-enable.
* A trip there would hold the feed-forward off through VOUT's slow decay into the next pulse.
* XRD8A is wide because two heads of a narrower resistor would already take more than 2 %, and
* XRD8B is shortened so that VFB stays put.
XRD8A VFB VOV VSS sky130_fd_pr__res_high_po w=8 l=1.715
XRD8B VOV D8 VSS sky130_fd_pr__res_high_po w=2 l=16.802
XRD9 D8 VSS VSS sky130_fd_pr__res_high_po w=2 l=17.554
.ends opal_error_amp
