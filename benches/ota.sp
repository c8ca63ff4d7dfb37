bigsteer ota bench: the tia's two loops, common mode, noise, output devices and start-up
* written by bigsteer cells from the sizes file and benches/ota.template

.param vocm=0.9 ifs=1.26m cdac=0.83p cload=1p ramp=10u

vdd vdd 0 {vdd}
vocm vocm 0 {vocm}

* loops: the ota and the feedback network apart, with breaks at the ota's outputs (differential)
* and at its sense input (common mode), DAC stand-ins at code 0 with the DAC's largest capacitance
xo vdd 0 linp linn lap lan vocm lcg ota
xf 0 linp linn lbp lbn lcs tia_fb
ilp linp 0 0
iln linn 0 {ifs}
clip linp 0 {cdac}
clin linn 0 {cdac}
clbp lbp 0 {cload}
clbn lbn 0 {cload}
vzp lbp ljp dc 0 ac 0
vap ljp lap 0
izp 0 ljp dc 0 ac 0
vzn lbn ljn dc 0 ac 0
van ljn lan 0
izn 0 ljn dc 0 ac 0
vzc lcg ljc dc 0 ac 0
vac ljc lcs 0
izc 0 ljc dc 0 ac 0

* the tia closed, for its levels and noise; the stand-ins are set to codes 0 and 63 below
vdt vdt 0 {vdd}
xt vdt 0 tinp tinn toutp toutn vocm tia
itp tinp 0 dc 0 ac 1
itn tinn 0 {ifs}
ctip tinp 0 {cdac}
ctin tinn 0 {cdac}
ctop toutp 0 {cload}
cton toutn 0 {cload}

* replicas that copy the terminal voltages of the output devices and report their V_dsat,
* because device parameters of an extracted cell cannot be probed by name
erdp_g rdp_g 0 xt.xota_xp vdt 1
erdp_d rdp_d 0 toutp vdt 1
xrdp rdp_d rdp_g 0 0 sky130_fd_pr__pfet_01v8_lvt w=333 l=0.35
erdn_g rdn_g 0 xt.xota_xn vdt 1
erdn_d rdn_d 0 toutn vdt 1
xrdn rdn_d rdn_g 0 0 sky130_fd_pr__pfet_01v8_lvt w=333 l=0.35
ersp_g rsp_g 0 xt.xota_nbs 0 1
ersp_d rsp_d 0 toutp 0 1
xrsp rsp_d rsp_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=124.95 l=0.5
ersn_d rsn_d 0 toutn 0 1
xrsn rsn_d rsp_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=124.95 l=0.5

* start-up: a tia on a supply that ramps from zero, read 5 us after the ramp ends, fed at mid-scale by stand-ins whose current
* collapses near VSS as the DAC's does
vds vdds vramp {vdd}
vramp vramp 0 dc 0 pwl(0 {-vdd} {ramp} 0)
xs vdds 0 sinp sinn soutp soutn vocm tia
bsp sinp 0 i = {ifs / 2} * tanh(max(v(sinp), 0) / 0.1)
bsn sinn 0 i = {ifs / 2} * tanh(max(v(sinn), 0) / 0.1)
csip sinp 0 {cdac}
csin sinn 0 {cdac}
csop soutp 0 {cload}
cson soutn 0 {cload}

.nodeset v(linp)=0.9 v(linn)=0.9 v(lbp)=0.9 v(lbn)=0.9 v(lcs)=0.9
.nodeset v(tinp)=0.9 v(tinn)=0.9 v(toutp)=0.9 v(toutn)=0.9
.options klu
* only what the figures read
.save v(vocm) v(toutp) v(toutn) v(rdp_d) v(rdn_d) v(rsp_d) v(rsn_d) i(vdt)
.save @m.xrdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrdn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xrsp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save v(lap) v(lan) v(lbp) v(lbn) v(lcs) v(lcg) i(vap) i(van) i(vzp) i(vzn) i(vac) i(vzc)
.save v(soutp) v(soutn)

.control
* every figure crosses plots as a string variable, because each analysis opens a new plot

* levels at codes 0 and 63
foreach code 0 63
  if $code = 63
    alter itp dc = 1.26m
    alter itn dc = 0
  end
  op
  let cm = ((v(toutp) + v(toutn)) / 2 - v(vocm)) * 1e3
  set cm_$code = "$&cm"
  let driver_p = abs(v(rdp_d)) - abs(@m.xrdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let driver_n = abs(v(rdn_d)) - abs(@m.xrdn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sink_p = v(rsp_d) - @m.xrsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let sink_n = v(rsn_d) - @m.xrsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = min(min(driver_p, driver_n), min(sink_p, sink_n)) * 1e3
  set margin_$code = "$&margin"
  let supply = -i(vdt) * 1e3
  set supply_$code = "$&supply"
  destroy all
end


* loops by double injection (Middlebrook): voltage, then current, at each break
alter vzp ac = 1
alter vzn ac = -1
ac dec 20 1k 3g
let tv = -(v(lap) - v(lan)) / (v(lbp) - v(lbn))
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 1
alter izn ac = -1
ac dec 20 1k 3g
let ti = -(i(vap) - i(van)) / (i(vzp) - i(vzn))
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac dm_gain find t_db at=1k
meas ac dm_phase0 find t_deg at=1k
meas ac dm_ugf when t_db=0
meas ac dm_phase find t_deg at=dm_ugf
let dm_margin = 180 + dm_phase - dm_phase0
set dm_gain = "$&dm_gain"
if abs(dm_phase0) lt 90
  set dm_margin = "$&dm_margin"
else
  echo ota: the differential loop starts at $&dm_phase0 degrees, so no phase margin is given
end
alter izp ac = 0
alter izn ac = 0
alter vzc ac = 1
ac dec 20 1k 3g
let tv = -v(lcs) / v(lcg)
alter vzc ac = 0
alter izc ac = 1
ac dec 20 1k 3g
let ti = -i(vac) / i(vzc)
let tv = ac3.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac cm_gain find t_db at=1k
meas ac cm_phase0 find t_deg at=1k
meas ac cm_ugf when t_db=0
meas ac cm_phase find t_deg at=cm_ugf
let cm_margin = 180 + cm_phase - cm_phase0
set cm_gain = "$&cm_gain"
* a loop whose phase starts near 180 degrees holds a positive loop inside its broken plant (the
* tail's output conductance, through the input common mode), and its margin is then the distance
* of the wrapped phase at the crossing from 180 degrees
if abs(cm_phase0) lt 90
  set cm_margin = "$&cm_margin"
else
  let t_wrapped = 180 / pi * ph(t)
  meas ac cm_wrapped find t_wrapped at=cm_ugf
  let cm_margin = 180 - abs(cm_wrapped)
  set cm_margin = "$&cm_margin"
  echo ota: the common-mode loop starts at $&cm_phase0 degrees, so its margin is read from the wrapped phase
end
alter izc ac = 0
destroy all

* start-up
tran 10n 15u
meas tran start_p find v(soutp) at=15u
meas tran start_n find v(soutn) at=15u
meas tran level find v(vocm) at=15u
let start = max(abs(start_p - level), abs(start_n - level)) * 1e3
set start = "$&start"
destroy all

* noise at code 63, integrated from 1 kHz to 10 MHz; ngspice's noise analysis runs only on its
* own solver, and only with every vector saved, so it comes last
option sparse
save all
noise v(toutp, toutn) itp dec 20 1k 10meg
let noise = onoise_total * 1e6
set noise = "$&noise"

* an unset variable fails its let, so a figure is left out rather than taken from a start value
let cm_error_mv = max(abs($cm_0), abs($cm_63))
let tia_out_margin_code0_mv = $margin_0
let tia_out_margin_code63_mv = $margin_63
let noise_uv = $noise
let gain_db = $dm_gain
let phase_margin_deg = $dm_margin
let tia_cm_gain_db = $cm_gain
let tia_cm_phase_margin_deg = $cm_margin
let tia_start_error_mv = $start
let tia_supply_ma = max($supply_0, $supply_63)
* one print each, so that a figure left out does not take the others with it
print gain_db
print phase_margin_deg
print cm_error_mv
print noise_uv
print tia_out_margin_code0_mv
print tia_out_margin_code63_mv
print tia_cm_gain_db
print tia_cm_phase_margin_deg
print tia_start_error_mv
print tia_supply_ma
.endc
.end
