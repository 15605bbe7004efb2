opal-pump regulation loop margin, MT held in phase 2, 0 and 20 mA
.include $ROOT/spice/opal_bandgap.spice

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
CWVOV vov 0 50f

* The sink's sense node: the LED current through copies of RS and its return metal, set with
* the feed-forward
ISENSE 0 ledsense dc 0
RSENSE ledsense ledsense_b sky130_fd_pr__res_generic_m1 w=12 l=484
RSENSE_RETURN ledsense_b 0 sky130_fd_pr__res_generic_m4 w=20 l=120

* Loop
XEA vdd 0 en enb ib_ea vref vsense vea vpre vpg vov vfl opal_error_amp
XGD vdd 0 en enb ib_gd vref vea soft softb ledff ledffb pre preb cfp vout mtg vwell ph2 ph2b
+ ledsense vov vfl opal_gate_drive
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

* Newton gets 500 iterations, directly and at each gmin or source step, before ngspice falls
* back to a transient operating point, which the held loop must never rest on.
.options itl1=500 itl2=500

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
set vref_s = "$&vref_v"
set spread_s = "0"
let idiv_ua = idiv*1e6
echo "vref_v = $&vref_v"
echo "divider_ua = $&idiv_ua"

* First guesses, from the held MT current against VEA with VOUT held, at D = 0.5
* The guess is the lowest VEA, to 4 mV, whose held current reaches twice the load and at
* least 3 mA (15 uA of ICTRL), below which the switched pump delivers next to nothing at
* 0 mA. Bisection with .op finds it, because a DC sweep is slow and unsafe here. With the
* HSPICE compatibility that sign-off sets, most sweep points needed gmin stepping (2.5 CPU
* minutes a corner), and a sweep that follows a transient can settle with the bandgap far
* from its operating point. A run that has already measured the operating point (the top
* bench's transient) sets vea_seed_0ma and vea_seed_20ma, which replace these guesses.
alter rfly 0.05
alter rhold 100
alter reaf 1k
alter roh 0.1
if $?vea_seed_0ma
  set first_0ma = "$vea_seed_0ma"
else
  let ithr = 2*$idiv_s
  let ithr = (ithr gt 3e-3)*ithr + (ithr le 3e-3)*3e-3
  set ithr_s = "$&ithr"
  set lo_s = "0.4"
  set hi_s = "1.5"
  repeat 8
    let mid = ($lo_s + $hi_s)/2
    set mid_s = "$&mid"
    alter veaf dc=$mid_s
    op
    let dev = 1e3*abs(v(vref) - $vref_s)
    let spread = (dev gt $spread_s)*dev + (dev le $spread_s)*$spread_s
    set spread_s = "$&spread"
    let above = i(vmt) ge $ithr_s
    if above = 1
      set hi_s = "$mid_s"
    else
      set lo_s = "$mid_s"
    end
  end
  set first_0ma = "$hi_s"
end
if $?vea_seed_20ma
  set first_20ma = "$vea_seed_20ma"
else
  alter vledff dc=$vdd_on
  alter vledffb dc=0
  alter isense dc=20m
  let ithr = 2*($idiv_s + 0.02)
  set ithr_s = "$&ithr"
  set lo_s = "0.4"
  set hi_s = "1.5"
  repeat 8
    let mid = ($lo_s + $hi_s)/2
    set mid_s = "$&mid"
    alter veaf dc=$mid_s
    op
    let dev = 1e3*abs(v(vref) - $vref_s)
    let spread = (dev gt $spread_s)*dev + (dev le $spread_s)*$spread_s
    set spread_s = "$&spread"
    let above = i(vmt) ge $ithr_s
    if above = 1
      set hi_s = "$mid_s"
    else
      set lo_s = "$mid_s"
    end
  end
  set first_20ma = "$hi_s"
  alter vledff dc=0
  alter vledffb dc=$vdd_on
  alter isense dc=0
end

foreach load 0ma 20ma

* load and feed-forward as in RUN
* slope0 is a typical d(sqrt(I/Iload))/dVEA, for the first step only. The slopes are taken
* over 10 mV either side at 0 mA, where the knee is close, and over 20 mV at 20 mA, where
* the average current is nearly linear in VEA. Over 10 mV there, the 0.3 % that the average
* wanders from run to run would move gsw by 10 %.
if $load = 0ma
  let itarget = $idiv_s
  set vc_s = "$first_0ma"
  set slope0 = 40
  set span = 0.01
else
  alter vledff dc=$vdd_on
  alter vledffb dc=0
  alter isense dc=20m
  let itarget = $idiv_s + 0.02
  set vc_s = "$first_20ma"
  set slope0 = 2
  set span = 0.02
end
set itarget_s = "$&itarget"

* switched pump, VEA forced and VOUT held
alter iload dc=0
alter rgac 1e12
alter cout capacitance=470n
alter rcout resistance=20m
alter reaf 1k
alter roh 0.1
alter rclkh 1e12
alter rclkhb 1e12
alter rclks 1k
alter rclksb 1k
alter rfly 1e12
alter rhold 1e12

* A transient that has measured the pump's gain at this load (the top bench's loop-only steps)
* sets gsw_seed_0ma and gsw_seed_20ma, and its settled VEA then stands for the search's result.
set have_gsw = 0
if $load = 0ma
  if $?gsw_seed_0ma
    set have_gsw = 1
    set gsw_s = "$gsw_seed_0ma"
  end
else
  if $?gsw_seed_20ma
    set have_gsw = 1
    set gsw_s = "$gsw_seed_20ma"
  end
end
if $have_gsw = 1
  set vea_sw_s = "$vc_s"
  set found_s = "1"
  set round_s = "0"
  set isw_s = "$itarget_s"
  let vlo = $vea_sw_s - $span
  let vhi = $vea_sw_s + $span
  set vlo_s = "$&vlo"
  set vhi_s = "$&vhi"
else

* Search for the VEA whose average MT current is within 2 % of the load and 2 mV of the
* crossing. Each run lasts 5 us and averages over the last three periods. The window ends
* on clock edges, where the simulator places time points. A window that ends inside phase 1
* cuts the output's integration ringing and scatters the average by a percent.
* Steps extrapolate sqrt(I), which is nearly linear in VEA above the 0 mA knee, until the
* load is bracketed. Then Illinois false position on sqrt(I) narrows the bracket.
set have_lo = 0
set have_hi = 0
set side = 0
set round_s = "0"
set done_s = "0"
while $done_s = 0
  alter veaf dc=$vc_s
  tran 4n 5u 0 4n
  meas tran isw avg i(vmt) from=2u to=5u
  echo "* search $load: vea $vc_s V, average $&isw A"
  let dev = 1e3*abs(v(vref)[0] - $vref_s)
  let spread = (dev gt $spread_s)*dev + (dev le $spread_s)*$spread_s
  set spread_s = "$&spread"
  let fc = sqrt((isw gt 0)*isw/$itarget_s) - 1
  set fc_s = "$&fc"
  let low = isw lt $itarget_s
  if low = 1
    if $side = -1
      if $have_hi = 1
        let fb = $fb_s/2
        set fb_s = "$&fb"
      end
    end
    set va_s = "$vc_s"
    set fa_s = "$fc_s"
    set ra_s = "$fc_s"
    set have_lo = 1
    set side = -1
  else
    if $side = 1
      if $have_lo = 1
        let fa = $fa_s/2
        set fa_s = "$&fa"
      end
    end
    set vb_s = "$vc_s"
    set fb_s = "$fc_s"
    set rb_s = "$fc_s"
    set have_hi = 1
    set side = 1
  end
  let round = $round_s + 1
  set round_s = "$&round"
  let narrow = 0
  let both = $have_lo*$have_hi
  if both = 1
    let va = $va_s
    let vb = $vb_s
    let vn = va - $fa_s*(vb - va)/($fb_s - $fa_s)
    let inside = (vn gt va + 0.02*(vb - va))*(vn lt vb - 0.02*(vb - va))
    let vn = inside*vn + (1 - inside)*(va + vb)/2
    let pred = abs(fc)*(vb - va)/($rb_s - $ra_s)
    let narrow = (vb - va) lt 0.3e-3
  else
    let slope = $slope0
    let useful = 0
    if round gt 1
      let slope = ($fc_s - $fprev_s)/($vc_s - $vprev_s)
      let useful = slope gt 0.5
      let slope = useful*slope + (1 - useful)*$slope0
    end
    let step = 1.25*abs(fc)/slope
    let step = (step lt 5e-3)*5e-3 + (step ge 5e-3)*step
    let step = (step gt 60e-3)*60e-3 + (step le 60e-3)*step
    let pred = useful*abs(fc)/slope + (1 - useful)
    let vn = $vc_s + (1 - 2*$have_hi)*step
  end
  let close = (abs(isw/$itarget_s - 1) lt 0.02)*(pred lt 2e-3)
  let found = (close + narrow) gt 0
  set found_s = "$&found"
  let done = (found + (round ge 12)) gt 0
  set done_s = "$&done"
  set vprev_s = "$vc_s"
  set fprev_s = "$fc_s"
  if $done_s = 0
    set vc_s = "$&vn"
  end
end
set vea_sw_s = "$vc_s"

* average-current slope there, span either side
let vlo = $vea_sw_s - $span
let vhi = $vea_sw_s + $span
set vlo_s = "$&vlo"
set vhi_s = "$&vhi"
alter veaf dc=$vlo_s
tran 4n 5u 0 4n
meas tran isw avg i(vmt) from=2u to=5u
set ilo_s = "$&isw"
alter veaf dc=$vhi_s
tran 4n 5u 0 4n
meas tran isw avg i(vmt) from=2u to=5u
let gsw = (isw - $ilo_s)/(2*$span)
let isw_mid = (isw + $ilo_s)/2
set gsw_s = "$&gsw"
set isw_s = "$&isw_mid"
end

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
let dev = 1e3*abs(v(vref) - $vref_s)
let spread = (dev gt $spread_s)*dev + (dev le $spread_s)*$spread_s
set spread_s = "$&spread"
alter veaf dc=$vhi_s
op
let iheld = ($ihl_s + i(vmt))/2
let gheld = (i(vmt) - $ihl_s)/(2*$span)
let ratio = gheld/$gsw_s
set iheld_s = "$&iheld"
set gheld_s = "$&gheld"
set ratio_s = "$&ratio"
let valid = $found_s*($gsw_s gt 0)*(ratio gt 0)
set valid_s = "$&valid"
let dev = 1e3*abs(v(vref) - $vref_s)
let spread = (dev gt $spread_s)*dev + (dev le $spread_s)*$spread_s
set spread_s = "$&spread"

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
let vref_loop = v(vref)
set vout_loop_s = "$&vout_loop"
set vea_loop_s = "$&vea_loop"
set vref_loop_s = "$&vref_loop"
let dev = 1e3*abs(v(vref) - $vref_s)
let spread = (dev gt $spread_s)*dev + (dev le $spread_s)*$spread_s
set spread_s = "$&spread"

* The .ac linearises about this point, so it must be an equilibrium. 20 us of the held loop
* from it, with nothing driven, must leave VOUT, VEA and VREF where they are.
tran 100n 20u 0 100n
let move = vecmax(abs(v(vout) - $vout_loop_s))
let move_ea = vecmax(abs(v(vea) - $vea_loop_s))
let move_ref = vecmax(abs(v(vref) - $vref_loop_s))
let move = (move_ea gt move)*move_ea + (move_ea le move)*move
let move = (move_ref gt move)*move_ref + (move_ref le move)*move
let move_mv = 1e3*move
set move_s = "$&move_mv"

* loop gain, Tian injection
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
echo "vea_sw_{$load}_v = $vea_sw_s"
echo "search_runs_{$load} = $round_s"
echo "isw_{$load}_ma = $&isw_ma"
echo "ictrl_{$load}_ua = $&ictrl_ua"
echo "gsw_{$load}_ma_per_v = $&gsw_ma"
echo "gheld_{$load}_ma_per_v = $&gheld_ma"
echo "scale_{$load} = $ratio_s"
echo "vout_{$load}_v = $vout_loop_s"
echo "vea_{$load}_v = $vea_loop_s"
echo "held_op_move_{$load}_mv = $move_s"
echo "drive_pole_{$load}_khz = $&fdrv_khz"
echo "ea_dc_over_fc_{$load} = $ea_ratio_s"
echo "fc_{$load}_khz = $fc_s"

* A margin from an unfinished search or a plant gain that is not positive means nothing,
* so none is printed and the row fails.
if $valid_s = 1
  echo "pm_{$load}_deg = $pm_s"
else
  echo "* no margin at $load: search found $found_s, gsw $gsw_s A/V, scale $ratio_s"
end

end

echo "vref_spread_mv = $spread_s"
.endc

.end
