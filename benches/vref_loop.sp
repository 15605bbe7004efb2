VREF buffer loop phase margin, pin open and with the production meter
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

* loads: sink RSET, bias diodes and the wire. The block inputs are left off the pin, because
* their capacitance only lowers the follower's crossover and so raises the margin.
RSET iptat 0 10k
XD1 ib1 ib1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD4 ib4 ib4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD5 ib5 ib5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
CWIRE vref 0 200f

* production meter on the pin, removed for the open-pin pass
RMET vref 0 10meg
CMET vref 0 50p

* Tian injection across the strap between the follower output and the gate of XMP16
VINJ xbg.vfb vref dc 0 ac 1
IINJ 0 xbg.vfb dc 0 ac 0

.control
set num_threads=1
alter r.xbg.rbuf resistance=1e12

* with the meter: voltage, then current injection
ac dec 20 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let tv = -ac1.v(vref)/ac1.v(xbg.vfb)
let idrv = -ac2.vinj#branch
let ti = -idrv/(idrv + 1)
let loopg = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loopg)
let gph = 180/pi*cph(loopg)
meas ac fc_meter when gdb=0 fall=1
meas ac phc_meter find gph when gdb=0 fall=1
meas ac dcg_meter find gdb at=10
let pm_meter = 180 + phc_meter
let fck_meter = fc_meter/1e3
echo "pm_meter_deg = $&pm_meter"
echo "fc_meter_khz = $&fck_meter"
echo "dc_gain_meter_db = $&dcg_meter"

* pin open: the meter taken off
alter rmet resistance=1e15
alter cmet capacitance=1e-18
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let tv = -ac3.v(vref)/ac3.v(xbg.vfb)
let idrv = -ac4.vinj#branch
let ti = -idrv/(idrv + 1)
let loopg = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loopg)
let gph = 180/pi*cph(loopg)
meas ac fc_open when gdb=0 fall=1
meas ac phc_open find gph when gdb=0 fall=1
meas ac dcg_open find gdb at=10
let pm_open = 180 + phc_open
let fck_open = fc_open/1e3
echo "pm_open_deg = $&pm_open"
echo "fc_open_khz = $&fck_open"
echo "dc_gain_open_db = $&dcg_open"
.endc
.end
