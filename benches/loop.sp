opal-pump regulation loop margin, MT held in phase 2, 0 and 20 mA

* The .ac needs a static pump, so the deck first runs the switched pump with VEA forced and
* VOUT held, and finds the VEA (and so the phase-2 ICTRL) that delivers the load on average,
* and the slope gsw of that average current against VEA. Then it holds CLKP high with a source
* across the flying capacitor, closes the loop, and loads VOUT so that it settles at that same
* VEA. Held, MT conducts all the time with slope gheld, so the output capacitor and the divider
* conductance are scaled by gheld/gsw. The averaged equation C dv/dt = gsw vea - G v is then
* the same in both, while the V-I converter and the replica sit at the switched ICTRL.
* gheld/gsw is 1/D (2) only where MT reaches its current early in phase 2. At 0 mA the few uA
* of ICTRL slew MT's gate for most of the phase, so the switched loop runs at a higher ICTRL.

* Supply
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 0.05

* Controls, 1 kohm, RUN state
VEN en_s 0 {vdd}
REN en_s en 1k
VENB enb_s 0 0
RENB enb_s enb 1k
VPRE pre_s 0 0
RPRE pre_s pre 1k
VPREB preb_s 0 {vdd}
RPREB preb_s preb 1k
VSOFT soft_s 0 0
RSOFT soft_s soft 1k
VSOFTB softb_s 0 {vdd}
RSOFTB softb_s softb 1k
VLEDFF ledff_s 0 0
RLEDFF ledff_s ledff 1k
VLEDFFB ledffb_s 0 {vdd}
RLEDFFB ledffb_s ledffb 1k

* Pump clock: held high, or 1 MHz 50 % with 5 ns edges
VCLKH clkh_s 0 {vdd}
RCLKH clkh_s clkp 1k
VCLKHB clkhb_s 0 0
RCLKHB clkhb_s clkpb 1k
VCLKS clks_s 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
RCLKS clks_s clkp 1e12
VCLKSB clksb_s 0 PULSE({vdd} 0 0.5u 5n 5n 495n 1u)
RCLKSB clksb_s clkpb 1e12

* Reference and bias, bandgap at trim code 8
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
XBG vdd 0 en enb tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b vref iptat ib_ea ib_cmp1 ib_cmp2 ib_gd ib_sink opal_bandgap
RSET iptat 0 10k
XD1 ib_cmp1 ib_cmp1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD2 ib_cmp2 ib_cmp2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD3 ib_sink ib_sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* Wire estimates as in the top cell
CWVREF vref 0 200f
CWVEA vea 0 100f
CWVPRE vpre 0 50f
CWVPG vpg 0 50f

* Loop
XEA vdd 0 en enb ib_ea vref vsense vea vpre vpg opal_error_amp
XGD vdd 0 en enb ib_gd vref vea soft softb ledff ledffb pre preb cfp vout mtg vwell ph2 ph2b opal_gate_drive
XPS vdd 0 en enb clkp clkpb pre preb cfp cfn vout_mt mtg vwell ph2 ph2b opal_pump_stage
VMT vout_mt vout 0

* Flying capacitor, with a source across it for the held state
* RHOLD keeps the flying latch in phase 2 (M3 off) while held. Without it the operating point
* can settle with M2 and M3 both on, which the stiff source then sustains. It carries no
* current in the held state.
CFLY cfp cfly_esr 100n
RFLY_ESR cfly_esr cfn 50m
VFLY cfp_h cfn {vdd - 0.05}
RFLY cfp_h cfp 0.05
RHOLD xps.cfpp xps.la 100

* Output: capacitor and load, scaled while held
* RGAC adds divider conductance without DC current.
COUT vout cout_esr 470n
RCOUT cout_esr 0 20m
ILOAD vout 0 0
VGAC gac 0 4.75
RGAC vout gac 1e12

* Calibration forces: VEA, and VOUT at 4.75 V
VEAF veaf 0 0.7
REAF veaf vea 1e12
VOH voh 0 4.75
ROH voh vout 1e12

* Injection between VOUT and the divider input
VINJ vsense vout dc 0 ac 1
IINJ 0 vsense dc 0 ac 0

.nodeset v(vout)=4.75 v(vsense)=4.75 v(cfp)=6.5 v(vwell)=6.5 v(mtg)=5.7

.control
set num_threads=1

* divider current and reference, held, loop closed at 0 mA
op
let vdd_level = v(vdd_s)
set vdd_on = "$&vdd_level"
let idiv = -i(vinj)
let rdiv = v(vout)/idiv
set idiv_s = "$&idiv"
set rdiv_s = "$&rdiv"
let vref_v = v(vref)
let idiv_ua = idiv*1e6
echo "vref_v = $&vref_v"
echo "divider_ua = $&idiv_ua"

* 0 mA
let itarget = $idiv_s
set itarget_s = "$&itarget"

* held MT current against VEA with VOUT held, for a first guess at D = 0.5
alter rclkh 1k
alter rclkhb 1k
alter rclks 1e12
alter rclksb 1e12
alter rfly 0.05
alter rhold 100
alter iload dc=0
alter rgac 1e12
alter reaf 1k
alter roh 0.1
dc veaf 0.4 1.5 2m
let ihalf = 2*$itarget_s
let above = i(vmt) ge ihalf
let vea_first = vecmin(v(veaf) + 10*(1 - above))
let vea_first = (vea_first lt 1.5)*vea_first + (vea_first ge 1.5)*1.5
set va_s = "$&vea_first"

* switched pump: step VEA up until the average current passes the load
alter rclkh 1e12
alter rclkhb 1e12
alter rclks 1k
alter rclksb 1k
alter rfly 1e12
alter rhold 1e12
alter veaf dc=$va_s
tran 4n 8u 0 4n
meas tran isw avg i(vmt) from=5u to=8u
set ia_s = "$&isw"
set vb_s = "$va_s"
set ib_s = "$ia_s"
let passed = isw ge $itarget_s
set passed_s = "$&passed"
set step_s = "0"
while $passed_s = 1
  let va = $va_s - 0.04
  set vb_s = "$va_s"
  set ib_s = "$ia_s"
  set va_s = "$&va"
  alter veaf dc=$va_s
  tran 4n 8u 0 4n
  meas tran isw avg i(vmt) from=5u to=8u
  set ia_s = "$&isw"
  let passed = isw ge $itarget_s
  let step = $step_s + 1
  let passed = passed*(step lt 20)
  set passed_s = "$&passed"
  set step_s = "$&step"
end
let ran = $step_s gt 0
let passed = $passed_s + ran
set passed_s = "$&passed"
set step_s = "0"
while $passed_s = 0
  let vb = $vb_s + 0.04
  set va_s = "$vb_s"
  set ia_s = "$ib_s"
  set vb_s = "$&vb"
  alter veaf dc=$vb_s
  tran 4n 8u 0 4n
  meas tran isw avg i(vmt) from=5u to=8u
  set ib_s = "$&isw"
  let passed = isw ge $itarget_s
  let step = $step_s + 1
  let passed = passed + (step ge 20)
  set passed_s = "$&passed"
  set step_s = "$&step"
end

* then secant on ln(I) inside the bracket, midpoint when it strays, until within 1 %
set round_s = "0"
set done_s = "0"
while $done_s = 0
  let va = $va_s
  let vb = $vb_s
  let ia = $ia_s
  let ib = $ib_s
  let ia = (ia gt 1e-7)*ia + (ia le 1e-7)*1e-7
  let vc = va + (ln($itarget_s) - ln(ia))*(vb - va)/(ln(ib) - ln(ia))
  let inside = (vc gt va + 0.1*(vb - va))*(vc lt vb - 0.1*(vb - va))
  let vc = inside*vc + (1 - inside)*(va + vb)/2
  set vc_s = "$&vc"
  alter veaf dc=$vc_s
  tran 4n 8u 0 4n
  meas tran isw avg i(vmt) from=5u to=8u
  let low = isw lt $itarget_s
  if low = 1
    set va_s = "$vc_s"
    set ia_s = "$&isw"
  else
    set vb_s = "$vc_s"
    set ib_s = "$&isw"
  end
  let round = $round_s + 1
  let done = (abs(isw - $itarget_s) lt 0.01*$itarget_s) + (round ge 6)
  set round_s = "$&round"
  set done_s = "$&done"
end
set vea_sw_s = "$vc_s"

* average-current slope there, 10 mV either side
let vlo = $vea_sw_s - 0.01
let vhi = $vea_sw_s + 0.01
set vlo_s = "$&vlo"
set vhi_s = "$&vhi"
alter veaf dc=$vlo_s
tran 4n 8u 0 4n
meas tran isw avg i(vmt) from=5u to=8u
set ilo_s = "$&isw"
alter veaf dc=$vhi_s
tran 4n 8u 0 4n
meas tran isw avg i(vmt) from=5u to=8u
let gsw = (isw - $ilo_s)/0.02
let isw_mid = (isw + $ilo_s)/2
set gsw_s = "$&gsw"
set isw_s = "$&isw_mid"

* held current and slope at the same VEA
alter rclkh 1k
alter rclkhb 1k
alter rclks 1e12
alter rclksb 1e12
alter rfly 0.05
alter rhold 100
alter veaf dc=$vlo_s
op
let ihl = i(vmt)
set ihl_s = "$&ihl"
alter veaf dc=$vhi_s
op
let iheld = ($ihl_s + i(vmt))/2
let gheld = (i(vmt) - $ihl_s)/0.02
let ratio = gheld/$gsw_s
set iheld_s = "$&iheld"
set gheld_s = "$&gheld"
set ratio_s = "$&ratio"

* held loop: bench load for the same VEA, output scaled by gheld/gsw
alter reaf 1e12
alter roh 1e12
let ibench = iheld - $idiv_s
let cscaled = 470e-9*ratio
let esr_scaled = 0.02/ratio
let rgac_val = $rdiv_s/(ratio - 1)
let rgac_val = (ratio gt 1.01)*rgac_val + (ratio le 1.01)*1e12
alter iload dc=$&ibench
alter cout capacitance=$&cscaled
alter rcout resistance=$&esr_scaled
alter rgac resistance=$&rgac_val
op
let vout_loop = v(vout)
let vea_loop = v(vea)
set vout_loop_s = "$&vout_loop"
set vea_loop_s = "$&vea_loop"
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1 100meg
set acv = "$curplot"
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 100meg
let tv = -{$acv}.v(vout)/{$acv}.v(vsense)
let iload_side = -vinj#branch
let ti = -iload_side/(iload_side + 1)
let loopg = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loopg)
let gph = 180/pi*cph(loopg)
let aea = mag({$acv}.v(vea)/{$acv}.v(xea.vfb))
meas ac fc when gdb=0 fall=1
meas ac phc find gph when gdb=0 fall=1
meas ac aea_fc find aea when gdb=0 fall=1
let pm = 180 + phc
let fc_khz = fc/1e3
let ea_ratio = aea[0]/aea_fc
set pm_s = "$&pm"
set fc_s = "$&fc_khz"
set ea_ratio_s = "$&ea_ratio"

* gate-drive pole, VEA to MT current with VOUT held by a huge capacitor
alter vinj acmag=1
alter iinj acmag=0
alter cout capacitance=1
ac dec 40 1k 1g
let hdrv = i(vmt)/v(vea)
let drvph = 180/pi*(cph(hdrv) - cph(hdrv)[0])
meas ac fdrv when drvph=-45 fall=1
let fdrv_khz = fdrv/1e3
let ictrl_ua = $iheld_s/200*1e6
let isw_ma = $isw_s*1e3
let gsw_ma = $gsw_s*1e3
let gheld_ma = $gheld_s*1e3
echo "vea_sw_0ma_v = $vea_sw_s"
echo "isw_0ma_ma = $&isw_ma"
echo "ictrl_0ma_ua = $&ictrl_ua"
echo "gsw_0ma_ma_per_v = $&gsw_ma"
echo "gheld_0ma_ma_per_v = $&gheld_ma"
echo "scale_0ma = $ratio_s"
echo "vout_0ma_v = $vout_loop_s"
echo "vea_0ma_v = $vea_loop_s"
echo "drive_pole_0ma_khz = $&fdrv_khz"
echo "ea_dc_over_fc_0ma = $ea_ratio_s"
echo "fc_0ma_khz = $fc_s"
echo "pm_0ma_deg = $pm_s"


* 20 mA, feed-forward on as in RUN
alter vledff dc=$vdd_on
alter vledffb dc=0
let itarget = $idiv_s + 0.02
set itarget_s = "$&itarget"

* held MT current against VEA with VOUT held, for a first guess at D = 0.5
alter rclkh 1k
alter rclkhb 1k
alter rclks 1e12
alter rclksb 1e12
alter rfly 0.05
alter rhold 100
alter iload dc=0
alter rgac 1e12
alter reaf 1k
alter roh 0.1
dc veaf 0.4 1.5 2m
let ihalf = 2*$itarget_s
let above = i(vmt) ge ihalf
let vea_first = vecmin(v(veaf) + 10*(1 - above))
let vea_first = (vea_first lt 1.5)*vea_first + (vea_first ge 1.5)*1.5
set va_s = "$&vea_first"

* switched pump: step VEA up until the average current passes the load
alter rclkh 1e12
alter rclkhb 1e12
alter rclks 1k
alter rclksb 1k
alter rfly 1e12
alter rhold 1e12
alter veaf dc=$va_s
tran 4n 8u 0 4n
meas tran isw avg i(vmt) from=5u to=8u
set ia_s = "$&isw"
set vb_s = "$va_s"
set ib_s = "$ia_s"
let passed = isw ge $itarget_s
set passed_s = "$&passed"
set step_s = "0"
while $passed_s = 1
  let va = $va_s - 0.04
  set vb_s = "$va_s"
  set ib_s = "$ia_s"
  set va_s = "$&va"
  alter veaf dc=$va_s
  tran 4n 8u 0 4n
  meas tran isw avg i(vmt) from=5u to=8u
  set ia_s = "$&isw"
  let passed = isw ge $itarget_s
  let step = $step_s + 1
  let passed = passed*(step lt 20)
  set passed_s = "$&passed"
  set step_s = "$&step"
end
let ran = $step_s gt 0
let passed = $passed_s + ran
set passed_s = "$&passed"
set step_s = "0"
while $passed_s = 0
  let vb = $vb_s + 0.04
  set va_s = "$vb_s"
  set ia_s = "$ib_s"
  set vb_s = "$&vb"
  alter veaf dc=$vb_s
  tran 4n 8u 0 4n
  meas tran isw avg i(vmt) from=5u to=8u
  set ib_s = "$&isw"
  let passed = isw ge $itarget_s
  let step = $step_s + 1
  let passed = passed + (step ge 20)
  set passed_s = "$&passed"
  set step_s = "$&step"
end

* then secant on ln(I) inside the bracket, midpoint when it strays, until within 1 %
set round_s = "0"
set done_s = "0"
while $done_s = 0
  let va = $va_s
  let vb = $vb_s
  let ia = $ia_s
  let ib = $ib_s
  let ia = (ia gt 1e-7)*ia + (ia le 1e-7)*1e-7
  let vc = va + (ln($itarget_s) - ln(ia))*(vb - va)/(ln(ib) - ln(ia))
  let inside = (vc gt va + 0.1*(vb - va))*(vc lt vb - 0.1*(vb - va))
  let vc = inside*vc + (1 - inside)*(va + vb)/2
  set vc_s = "$&vc"
  alter veaf dc=$vc_s
  tran 4n 8u 0 4n
  meas tran isw avg i(vmt) from=5u to=8u
  let low = isw lt $itarget_s
  if low = 1
    set va_s = "$vc_s"
    set ia_s = "$&isw"
  else
    set vb_s = "$vc_s"
    set ib_s = "$&isw"
  end
  let round = $round_s + 1
  let done = (abs(isw - $itarget_s) lt 0.01*$itarget_s) + (round ge 6)
  set round_s = "$&round"
  set done_s = "$&done"
end
set vea_sw_s = "$vc_s"

* average-current slope there, 10 mV either side
let vlo = $vea_sw_s - 0.01
let vhi = $vea_sw_s + 0.01
set vlo_s = "$&vlo"
set vhi_s = "$&vhi"
alter veaf dc=$vlo_s
tran 4n 8u 0 4n
meas tran isw avg i(vmt) from=5u to=8u
set ilo_s = "$&isw"
alter veaf dc=$vhi_s
tran 4n 8u 0 4n
meas tran isw avg i(vmt) from=5u to=8u
let gsw = (isw - $ilo_s)/0.02
let isw_mid = (isw + $ilo_s)/2
set gsw_s = "$&gsw"
set isw_s = "$&isw_mid"

* held current and slope at the same VEA
alter rclkh 1k
alter rclkhb 1k
alter rclks 1e12
alter rclksb 1e12
alter rfly 0.05
alter rhold 100
alter veaf dc=$vlo_s
op
let ihl = i(vmt)
set ihl_s = "$&ihl"
alter veaf dc=$vhi_s
op
let iheld = ($ihl_s + i(vmt))/2
let gheld = (i(vmt) - $ihl_s)/0.02
let ratio = gheld/$gsw_s
set iheld_s = "$&iheld"
set gheld_s = "$&gheld"
set ratio_s = "$&ratio"

* held loop: bench load for the same VEA, output scaled by gheld/gsw
alter reaf 1e12
alter roh 1e12
let ibench = iheld - $idiv_s
let cscaled = 470e-9*ratio
let esr_scaled = 0.02/ratio
let rgac_val = $rdiv_s/(ratio - 1)
let rgac_val = (ratio gt 1.01)*rgac_val + (ratio le 1.01)*1e12
alter iload dc=$&ibench
alter cout capacitance=$&cscaled
alter rcout resistance=$&esr_scaled
alter rgac resistance=$&rgac_val
op
let vout_loop = v(vout)
let vea_loop = v(vea)
set vout_loop_s = "$&vout_loop"
set vea_loop_s = "$&vea_loop"
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1 100meg
set acv = "$curplot"
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 100meg
let tv = -{$acv}.v(vout)/{$acv}.v(vsense)
let iload_side = -vinj#branch
let ti = -iload_side/(iload_side + 1)
let loopg = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loopg)
let gph = 180/pi*cph(loopg)
let aea = mag({$acv}.v(vea)/{$acv}.v(xea.vfb))
meas ac fc when gdb=0 fall=1
meas ac phc find gph when gdb=0 fall=1
meas ac aea_fc find aea when gdb=0 fall=1
let pm = 180 + phc
let fc_khz = fc/1e3
let ea_ratio = aea[0]/aea_fc
set pm_s = "$&pm"
set fc_s = "$&fc_khz"
set ea_ratio_s = "$&ea_ratio"

* gate-drive pole, VEA to MT current with VOUT held by a huge capacitor
alter vinj acmag=1
alter iinj acmag=0
alter cout capacitance=1
ac dec 40 1k 1g
let hdrv = i(vmt)/v(vea)
let drvph = 180/pi*(cph(hdrv) - cph(hdrv)[0])
meas ac fdrv when drvph=-45 fall=1
let fdrv_khz = fdrv/1e3
let ictrl_ua = $iheld_s/200*1e6
let isw_ma = $isw_s*1e3
let gsw_ma = $gsw_s*1e3
let gheld_ma = $gheld_s*1e3
echo "vea_sw_20ma_v = $vea_sw_s"
echo "isw_20ma_ma = $&isw_ma"
echo "ictrl_20ma_ua = $&ictrl_ua"
echo "gsw_20ma_ma_per_v = $&gsw_ma"
echo "gheld_20ma_ma_per_v = $&gheld_ma"
echo "scale_20ma = $ratio_s"
echo "vout_20ma_v = $vout_loop_s"
echo "vea_20ma_v = $vea_loop_s"
echo "drive_pole_20ma_khz = $&fdrv_khz"
echo "ea_dc_over_fc_20ma = $ea_ratio_s"
echo "fc_20ma_khz = $fc_s"
echo "pm_20ma_deg = $pm_s"
.endc

.end
