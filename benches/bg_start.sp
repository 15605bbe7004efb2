bandgap start-up from zero current
.include $ROOT/spice/opal_bandgap.spice

* 10 us supply ramp, EN at 15 us from a level-shifter-like driver
VDD vdd 0 pwl(0 0 10u {vdd})
VEN en_src 0 pwl(0 0 15u 0 15.005u {vdd})
REN en_src en 5k
VENB enb_src 0 pwl(0 0 10u {vdd} 15u {vdd} 15.005u 0)
RENB enb_src enb 5k
CEN en 0 20f
CENB enb 0 20f

* trim code 8, bits follow the supply
RT0 0 tr0 1k
RT1 0 tr1 1k
RT2 0 tr2 1k
RT3 vdd tr3 1k
RT0B vdd tr0b 1k
RT1B vdd tr1b 1k
RT2B vdd tr2b 1k
RT3B 0 tr3b 1k

XBG vdd 0 en enb tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b vref iptat ib1 ib2 ib3 ib4 ib5 opal_bandgap

* loads: sink RSET, bias diodes, VREF meter and inputs
RSET iptat 0 10k
XD1 ib1 ib1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD4 ib4 ib4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD5 ib5 ib5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
RMET vref 0 10meg
CMET vref 0 50p
CIN vref 0 3p

.control
set num_threads=1
save v(vref) v(en) v(xbg.vg) v(xbg.vbg) i(vdd)
tran 20n 75u 0 20n
meas tran vfin avg v(vref) from=70u to=75u
meas tran ten when v(en)=1 rise=1
let err = abs(v(vref)/vfin - 1) - 0.01
meas tran tin when err=0 cross=last
let ts = (tin - ten)*1e6
echo "vref_final_v = $&vfin"
echo "t_settle_us = $&ts"
meas tran idd_off avg i(vdd) from=12u to=14u
let ioff = -idd_off*1e9
echo "idd_disabled_na = $&ioff"
.endc
.end
