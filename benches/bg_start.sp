bandgap start-up from zero current
.include $ROOT/spice/opal_bandgap.spice

* 10 us supply ramp, EN at 15 us with the 1 ns edges of the level shifter's output buffer
VDD vdd 0 pwl(0 0 10u {vdd})
VEN en_src 0 pwl(0 0 15u 0 15.001u {vdd})
REN en_src en 500
VENB enb_src 0 pwl(0 0 10u {vdd} 15u {vdd} 15.001u 0)
RENB enb_src enb 500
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
save v(vdd) v(iptat) v(ib1) v(ib2) v(ib3) v(ib4) v(ib5) v(xbg.tail) v(xbg.bt) v(xbg.su) v(xbg.ba)
save v(xbg.vo) v(xbg.xcore.da)
tran 20n 75u 0 20n
meas tran vfin avg v(vref) from=70u to=75u
meas tran ten when v(en)=1 rise=1
let err = abs(v(vref)/vfin - 1) - 0.01
meas tran tin when err=0 cross=last
let ts = (tin - ten)*1e6
echo "vref_final_v = $&vfin"
echo "t_settle_us = $&ts"
meas tran su_min min v(xbg.su)
echo "su_min_v = $&su_min"
meas tran idd_off avg i(vdd) from=12u to=14u
let ioff = -idd_off*1e9
echo "idd_disabled_na = $&ioff"

* PMOS junction forward bias, the worse junction of each device against its body
let fwd_xmp1 = v(xbg.vg) - v(vdd)
let fwd_xmp2 = v(xbg.vbg) - v(vdd)
let fwd_xmp3 = v(iptat) - v(vdd)
let fwd_xmp4 = v(ib1) - v(vdd)
let fwd_xmp5 = v(ib2) - v(vdd)
let fwd_xmp6 = v(ib3) - v(vdd)
let fwd_xmp7 = v(ib4) - v(vdd)
let fwd_xmp8 = v(ib5) - v(vdd)
let fwd_xmp9 = v(xbg.tail) - v(vdd)
let fwd_xmp10 = v(xbg.bt) - v(vdd)
let fwd_xmp11 = v(xbg.xcore.da) - v(xbg.tail)
let fwd_xmp12 = v(xbg.vo) - v(xbg.tail)
let fwd_xmp13 = v(xbg.su) - v(vdd)
let fwd_xmp14 = v(xbg.vg) - v(vdd)
let fwd_bt = v(xbg.bt) - v(vdd)
let fwd_ba = v(xbg.ba) - v(vdd)
let fwd_vref = v(vref) - v(vdd)
let fwd_xmp15 = (fwd_bt + fwd_ba + abs(fwd_bt - fwd_ba))/2
let fwd_xmp16 = (fwd_bt + fwd_vref + abs(fwd_bt - fwd_vref))/2

* worst device over the whole run, and when it first comes within 1 mV of its peak
let body_fwd = -10
set body_device = none
foreach device xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9 xmp10 xmp11 xmp12 xmp13 xmp14 xmp15 xmp16
  let peak = vecmax(fwd_$device)
  if peak > body_fwd
    let body_fwd = peak
    set body_device = $device
  end
end
let reach = fwd_$body_device ge (body_fwd - 1e-3)
let body_at = vecmin(time + 1 - reach)*1e6
echo "body_fwd_max_v = $&body_fwd"
echo "body_fwd_at_us = $&body_at"
echo "body_fwd_device: $body_device"
.endc
.end
