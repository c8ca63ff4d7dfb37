bigsteer reference and unit cell bench: the block's mirror output, VSC and VLIM bias one bias cell and one unit cell
* written by bigsteer cells from the sizes file and benches/refunit.template

.param vdd=1.5
.param iunit=20u vout=0.9 vlift=0.15
.param tr=0.3n

vdd vdd 0 {vdd}
vref vref 0 0.3
vtrim3 trim3 0 {vdd}
xref vdd 0 0 vref 0 0 0 trim3 vbc ib1 ib2 ib3 ib4 ib5 ib6 ib7 vsc vlim reference
xb1 vdd 0 0 0 0 0 vlim vsc vbn1 ib1 biout bioutb bias_cell
xb2 vdd 0 0 0 0 0 vlim vsc vbn2 ib2 biout bioutb bias_cell
xb3 vdd 0 0 0 0 0 vlim vsc vbn3 ib3 biout bioutb bias_cell
xb4 vdd 0 0 0 0 0 vlim vsc vbn4 ib4 biout bioutb bias_cell
xb5 vdd 0 0 0 0 0 vlim vsc vbn5 ib5 biout bioutb bias_cell
xb6 vdd 0 0 0 0 0 vlim vsc vbn6 ib6 biout bioutb bias_cell
xb7 vdd 0 0 0 0 0 vlim vsc vbn7 ib7 biout bioutb bias_cell
vout iout 0 {vout}
voutb ioutb 0 {vout}
vbout biout 0 {vout}
vboutb bioutb 0 {vout}

* the clock falls at 25 ns and every 50 ns after, the lines move 1 ns after a rising edge
* so the cell turns on at 75 ns, off at 175 ns (row low) and on at 275 ns (row below full, column high)
vclk clk 0 pulse({vdd} 0 25n {tr} {tr} {25n-tr} 50n)
vrow row 0 pwl(0 0 51n 0 {51n+tr} {vdd} 151n {vdd} {151n+tr} 0)
vrowp rowp 0 pwl(0 0 251n 0 {251n+tr} {vdd})
vcol col 0 pwl(0 0 251n 0 {251n+tr} {vdd})

* switch need: the gate level at which a switch carries the unit current with its source 100 mV
* above the source node (the cascode's V_dsat within 20 mV at every corner) and its drain on dp
bsw_b sw_b 0 v=-v(xunit.src)-0.1
bsw_d sw_d 0 v=v(xunit.dp)-v(xunit.src)-0.1
vsw_i sw_d sw_dd 0
xrsw sw_dd sw_g 0 sw_b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
isw 0 sw_g {iunit}
fsw sw_g 0 vsw_i 1
rsw sw_g 0 1g
bneed need 0 v=v(sw_g)+v(xunit.src)+0.1

* the unit bench's VLIM level, a native limiter at 100 nA whose source sits vlift above the
* switch need, against which the block's VLIM is compared
bnl_b nl_b 0 v=-v(need)-{vlift}
bnl_d nl_d 0 v=max({vdd}-v(need)-{vlift}, 0.05)
vnl_i nl_d nl_dd 0
xrnl nl_dd nl_g 0 nl_b sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
inl 0 nl_g 100n
fnl nl_g 0 vnl_i 1
rnl nl_g 0 1g
blim vlimb 0 v=v(need)+{vlift}+v(nl_g)

xbias vdd 0 0 0 0 0 vlim vsc vbn vbc biout bioutb bias_cell
xunit vdd 0 row rowp col clk vlim vsc vbn vbc iout ioutb unit_cell

* replicas that copy the terminal voltages of the stack devices and report their V_dsat,
* because device parameters of the extracted cell cannot be probed by name
ems_g ms_g 0 vbn 0 1
ems_d ms_d 0 xunit.src 0 1
xrms ms_d ms_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2

emc_g mc_g 0 vbc xunit.src 1
emc_d mc_d 0 xunit.tail xunit.src 1
emc_b mc_b 0 0 xunit.src 1
xrmc mc_d mc_g 0 mc_b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5

ecp_g cp_g 0 vsc xunit.dp 1
ecp_d cp_d 0 iout xunit.dp 1
ecp_b cp_b 0 0 xunit.dp 1
xrcp cp_d cp_g 0 cp_b sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5

* a switch carrying half the unit current with its source on the static tail sets the
* gate level that a crossing must reach to leave the tail in place
ewh_b wh_b 0 0 xunit.tail 1
iwh 0 wh_g {iunit/2}
xrwh wh_g wh_g 0 wh_b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35

ebs_d bs_d 0 xbias.src 0 1
xrbs bs_d ms_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2
ebc_g bc_g 0 vbc xbias.src 1
ebc_d bc_d 0 vbn xbias.src 1
ebc_b bc_b 0 0 xbias.src 1
xrbc bc_d bc_g 0 bc_b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5

.save v(vbn) v(vbc) v(xunit.src) v(xunit.tail) v(xunit.dp) v(xunit.gp) v(xunit.gn)
.save v(xbias.src) v(wh_g) v(need) v(vlim) v(vlimb) v(vsc) v(iout) i(vout) i(voutb)
.save @m.xrms.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xrcp.msky130_fd_pr__nfet_03v3_nvt[vdsat]
.save @m.xrbs.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrbc.msky130_fd_pr__nfet_01v8_lvt[vdsat]

.options klu
.tran 0.02n 330n

.control
run

* cell on and settled
meas tran ion avg i(vout) from=140n to=145n
meas tran vsrc avg v(xunit.src) from=140n to=145n
meas tran vtail avg v(xunit.tail) from=140n to=145n
meas tran vdp avg v(xunit.dp) from=140n to=145n
meas tran vio avg v(iout) from=140n to=145n
meas tran vhigh avg v(xunit.gp) from=140n to=145n
meas tran vhalf avg v(wh_g) from=140n to=145n
meas tran vneed avg v(need) from=140n to=145n
meas tran vlimit avg v(vlim) from=140n to=145n
meas tran vlimbench avg v(vlimb) from=140n to=145n
meas tran vscline avg v(vsc) from=140n to=145n
meas tran dsat_ms avg @m.xrms.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=140n to=145n
meas tran dsat_mc avg @m.xrmc.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=140n to=145n
meas tran dsat_cp avg @m.xrcp.msky130_fd_pr__nfet_03v3_nvt[vdsat] from=140n to=145n

* the two switching edges, on to off at 175 ns and off to on at 275 ns
meas tran toff when v(xunit.gp)=v(xunit.gn) td=170n cross=1
meas tran ton when v(xunit.gp)=v(xunit.gn) td=270n cross=1
meas tran xoff find v(xunit.gp) at=toff
meas tran xon find v(xunit.gp) at=ton
meas tran tailoff min v(xunit.tail) from=172n to=190n
meas tran tailon min v(xunit.tail) from=272n to=290n

* bias cell
meas tran bvbn avg v(vbn) from=140n to=145n
meas tran bvbc avg v(vbc) from=140n to=145n
meas tran bsrc avg v(xbias.src) from=140n to=145n
meas tran dsat_bs avg @m.xrbs.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=140n to=145n
meas tran dsat_bc avg @m.xrbc.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=140n to=145n

let ref_unit_current_ua = -ion*1e6
let ref_unit_src_margin_mv = (vsrc-dsat_ms)*1e3
let ref_unit_casc_margin_mv = (vtail-vsrc-dsat_mc)*1e3
let ref_unit_swcasc_margin_mv = (vio-vdp-dsat_cp)*1e3
let ref_unit_high_margin_mv = (vhigh-vneed)*1e3
let ref_unit_tail_excursion_off_mv = (vtail-tailoff)*1e3
let ref_unit_tail_excursion_on_mv = (vtail-tailon)*1e3
let ref_unit_tail_margin_off_mv = ref_unit_casc_margin_mv-ref_unit_tail_excursion_off_mv
let ref_unit_tail_margin_on_mv = ref_unit_casc_margin_mv-ref_unit_tail_excursion_on_mv
let ref_bias_src_margin_mv = (bsrc-dsat_bs)*1e3
let ref_bias_casc_margin_mv = (bvbn-bsrc-dsat_bc)*1e3
let ref_vlim_v = vlimit
let ref_vlim_error_mv = (vlimit-vlimbench)*1e3
let ref_vsc_v = vscline
print ref_unit_current_ua ref_unit_src_margin_mv ref_unit_casc_margin_mv ref_unit_swcasc_margin_mv
print ref_unit_high_margin_mv ref_unit_tail_margin_off_mv ref_unit_tail_margin_on_mv
print ref_bias_src_margin_mv ref_bias_casc_margin_mv ref_vlim_v ref_vlim_error_mv ref_vsc_v
.endc
.end
