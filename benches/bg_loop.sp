bandgap core loop phase margin
.include $ROOT/spice/opal_bandgap.spice

* supplies and controls, trim code 8
VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VENB enb_src 0 0
RENB enb_src enb 1k
VTRH trh 0 {vdd}
VTRL trl 0 0
RT0 trl tr0 1k
RT1 trl tr1 1k
RT2 trl tr2 1k
RT3 trh tr3 1k
RT0B trh tr0b 1k
RT1B trh tr1b 1k
RT2B trh tr2b 1k
RT3B trl tr3b 1k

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

* Tian injection across the strap between the OTA output and the mirror driver
VINJ xbg.vx xbg.vo dc 0 ac 1
IINJ 0 xbg.vx dc 0 ac 0

.control
set num_threads=1
alter r.xbg.rbrk resistance=1e12
op
let vgap = (v(xbg.xcore.a) - v(xbg.xcore.b))*1e3
echo "core_offset_mv = $&vgap"
ac dec 20 10 100meg
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 100meg
let tv = -ac1.v(xbg.vo)/ac1.v(xbg.vx)
let idrv = -ac2.vinj#branch
let ti = -idrv/(idrv + 1)
let loopg = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loopg)
let gph = 180/pi*cph(loopg)
meas ac fc when gdb=0 fall=1
meas ac phc find gph when gdb=0 fall=1
meas ac dcg find gdb at=10
let pm = 180 + phc
let fck = fc/1e3
echo "pm_deg = $&pm"
echo "fc_khz = $&fck"
echo "dc_gain_db = $&dcg"
.endc
.end
