bigsteer reference loop bench: the block at trim codes 0 and 15, each output into a bias cell
* written by bigsteer cells from the sizes file and benches/opamp.template

.param vref=0.3 step=3m ramp=10u tstep=40u

* the supply ramps from 0 in the transient and is constant for the operating points
vdd vdd vramp {vdd}
vramp vramp 0 dc 0 pwl(0 {-vdd} {ramp} 0)
vref vref 0 dc {vref} ac 1 pwl(0 {vref} {tstep} {vref} {tstep+10n} {vref+step})
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vout iout 0 0.9

xref vdd 0 0 vref trim0 trim1 trim2 trim3 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vsc vlim reference
vm0 ib0 vbc0 0
xb0 vdd 0 0 0 0 0 vlim vsc vbn0 vbc0 iout iout bias_cell
xb1 vdd 0 0 0 0 0 vlim vsc vbn1 ib1 iout iout bias_cell
xb2 vdd 0 0 0 0 0 vlim vsc vbn2 ib2 iout iout bias_cell
xb3 vdd 0 0 0 0 0 vlim vsc vbn3 ib3 iout iout bias_cell
xb4 vdd 0 0 0 0 0 vlim vsc vbn4 ib4 iout iout bias_cell
xb5 vdd 0 0 0 0 0 vlim vsc vbn5 ib5 iout iout bias_cell
xb6 vdd 0 0 0 0 0 vlim vsc vbn6 ib6 iout iout bias_cell
xb7 vdd 0 0 0 0 0 vlim vsc vbn7 ib7 iout iout bias_cell

* replicas that copy the terminal voltages of the pass device and of the mirror input and report
* their V_dsat, because device parameters of the extracted block cannot be probed by name
epa_g pa_g 0 xref.pg xref.t0 1
epa_d pa_d 0 xref.d0 xref.t0 1
epa_b pa_b 0 0 xref.t0 1
xrpa pa_d pa_g 0 pa_b sky130_fd_pr__nfet_03v3_nvt w=3.15 l=0.9
epi_g pi_g 0 xref.g vdd 1
epi_d pi_d 0 xref.d0 vdd 1
xrpi pi_d pi_g 0 0 sky130_fd_pr__pfet_01v8_lvt w=94 l=3
enc_g nc_g 0 xref.ncbias xref.fold_r 1
enc_d nc_d 0 xref.pg xref.fold_r 1
enc_b nc_b 0 0 xref.fold_r 1
xrnc nc_d nc_g 0 nc_b sky130_fd_pr__nfet_01v8_lvt w=13.05 l=2.6
epc_g pc_g 0 xref.pcbias xref.load_r 1
epc_d pc_d 0 xref.pg xref.load_r 1
epc_b pc_b 0 vdd xref.load_r 1
xrpc pc_d pc_g 0 pc_b sky130_fd_pr__pfet_01v8_lvt w=57.75 l=2.6

.options klu
.save i(vm0) v(vdd) v(vref) v(xref.pg) v(xref.sense) v(xref.t0) v(xref.d0) v(xref.g) v(xref.vbcr)
.save v(xref.fold_r) v(xref.load_r)
.save @m.xrpa.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xrpi.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xrnc.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
* every figure crosses plots as a string variable, because each analysis opens a new plot
op
let high = v(vdd)
set vhigh = "$&high"
foreach code 0 15
  if $code = 15
    alter vt0 dc = $vhigh
    alter vt1 dc = $vhigh
    alter vt2 dc = $vhigh
    alter vt3 dc = $vhigh
  end

  * levels
  op
  let iref = i(vm0)
  set current_$code = "$&iref"
  let out = v(xref.pg)
  set out_$code = "$&out"
  let top = v(xref.t0)
  let sg = $vhigh - v(xref.g)
  let pass_dsat = @m.xrpa.msky130_fd_pr__nfet_03v3_nvt[vdsat]
  let input_dsat = abs(@m.xrpi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pass_margin = v(xref.d0) - top - pass_dsat
  set pass_margin_$code = "$&pass_margin"
  let input_margin = $vhigh - v(xref.d0) - input_dsat
  set input_margin_$code = "$&input_margin"
  let low_margin = v(xref.pg) - v(xref.fold_r) - @m.xrnc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  set low_margin_$code = "$&low_margin"
  let high_margin = v(xref.load_r) - v(xref.pg) - abs(@m.xrpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  set high_margin_$code = "$&high_margin"
  let mismatch = v(xref.d0) - v(xref.vbcr)
  set match_$code = "$&mismatch"
  if $code = 15
    let branch = sg + pass_dsat + top
    set branch = "$&branch"
  end

  * loop gain from the closed loop VREF to the sensed tap, L = T / (1 - T)
  ac dec 20 100 1g
  let closed = v(xref.sense) / v(vref)
  let loop = closed / (1 - closed)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac gain find loop_db at=100
  set gain_$code = "$&gain"
  let ugf = -1
  meas ac ugf when loop_db=0
  set pm_$code = -1
  if ugf > 0
    meas ac phase find loop_deg at=ugf
    let margin = 180 + phase
    set pm_$code = "$&margin"
  end

  * start-up from the supply ramp, then a 1 % step of VREF at 40 us
  tran 10n 60u 0 20n
  meas tran before avg i(vm0) from=35u to=39.9u
  meas tran after avg i(vm0) from=55u to=59.9u
  let level = before * 1.02
  let start_low = -1
  meas tran start_low when i(vm0)=level cross=last
  let level = before * 0.98
  let start_high = -1
  meas tran start_high when i(vm0)=level cross=last
  let start = max(start_low, start_high)
  set start_$code = "$&start"
  let rise = after - before
  let level = after - 0.01 * rise
  let settle_low = -1
  meas tran settle_low when i(vm0)=level td=40u cross=last
  let level = after + 0.01 * rise
  let settle_high = -1
  meas tran settle_high when i(vm0)=level td=40u cross=last
  let settle = max(settle_low, settle_high) - 40u
  set settle_$code = "$&settle"
  destroy all
end

let ref_current_code0_ua = $current_0 * 1e6
let ref_current_code15_ua = $current_15 * 1e6
let opamp_out_code0_v = $out_0
let opamp_out_code15_v = $out_15
let opamp_gain_code0_db = $gain_0
let opamp_gain_code15_db = $gain_15
let ref_branch_v = $branch
* an unset variable fails its let, so a figure is left out rather than taken from a start value
let ref_pass_margin_mv = min($pass_margin_0, $pass_margin_15) * 1e3
let ref_input_margin_mv = min($input_margin_0, $input_margin_15) * 1e3
let opamp_out_low_margin_mv = min($low_margin_0, $low_margin_15) * 1e3
let opamp_out_high_margin_mv = min($high_margin_0, $high_margin_15) * 1e3
let match_0 = $match_0
let match_15 = $match_15
let ref_drain_match_mv = ((abs(match_0) ge abs(match_15)) * match_0 + (abs(match_0) lt abs(match_15)) * match_15) * 1e3
print ref_current_code0_ua ref_current_code15_ua opamp_out_code0_v opamp_out_code15_v
print opamp_gain_code0_db opamp_gain_code15_db ref_branch_v
print ref_pass_margin_mv ref_input_margin_mv
print opamp_out_low_margin_mv opamp_out_high_margin_mv
print ref_drain_match_mv
if $pm_0 gt 0
  let opamp_pm_code0_deg = $pm_0
  print opamp_pm_code0_deg
else
  echo opamp: the code 0 loop gain never falls to 1, so no phase margin is given
end
if $pm_15 gt 0
  let opamp_pm_code15_deg = $pm_15
  print opamp_pm_code15_deg
else
  echo opamp: the code 15 loop gain never falls to 1, so no phase margin is given
end
if $start_0 gt 0
  let ref_startup_code0_us = $start_0 * 1e6
  print ref_startup_code0_us
else
  echo opamp: the code 0 current never left its start-up band, so no start-up time is given
end
if $start_15 gt 0
  let ref_startup_code15_us = $start_15 * 1e6
  print ref_startup_code15_us
else
  echo opamp: the code 15 current never left its start-up band, so no start-up time is given
end
if $settle_0 gt 0
  let ref_settle_code0_us = $settle_0 * 1e6
  print ref_settle_code0_us
else
  echo opamp: no settling edge after the code 0 step, so no settling time is given
end
if $settle_15 gt 0
  let ref_settle_code15_us = $settle_15 * 1e6
  print ref_settle_code15_us
else
  echo opamp: no settling edge after the code 15 step, so no settling time is given
end
.endc
.end
