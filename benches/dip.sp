bigsteer dip bench: the virtual grounds of a tia with dac6 as its source, in a full-scale step each way
* written by bigsteer cells from the sizes file and benches/dip.template

.param vocm=0.9 cload=1p vref=0.3 tr=0.3n

vdd vdd 0 {vdd}
vocm vocm 0 {vocm}

* the dip: dac6 at trim code 8 into a tia, a full-scale step each way; code 63 is latched at
* 225 ns and code 0 again at 375 ns, and the clock stops after 450 ns
vref vref 0 {vref}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vclk clk 0 pwl(0 {vdd} 25n {vdd} {25n+tr} 0 50n 0 {50n+tr} {vdd} 75n {vdd} {75n+tr} 0 100n 0 {100n+tr} {vdd} 125n {vdd} {125n+tr} 0 150n 0 {150n+tr} {vdd} 175n {vdd} {175n+tr} 0 200n 0 {200n+tr} {vdd} 225n {vdd} {225n+tr} 0 250n 0 {250n+tr} {vdd} 275n {vdd} {275n+tr} 0 300n 0 {300n+tr} {vdd} 325n {vdd} {325n+tr} 0 350n 0 {350n+tr} {vdd} 375n {vdd} {375n+tr} 0 400n 0 {400n+tr} {vdd} 425n {vdd} {425n+tr} 0 450n 0 {450n+tr} {vdd})
vcode code 0 pwl(0 0 175n 0 {175n+tr} {vdd} 325n {vdd} {325n+tr} 0)
xdac vdd 0 code code code code code code clk trim0 trim1 trim2 trim3 vref dinp dinn dac6
xd vdd 0 dinp dinn doutp doutn vocm tia
cdop doutp 0 {cload}
cdon doutn 0 {cload}

* the switch cascodes of unit 0_0, each at its own output's dip
erc_g rc_g 0 xdac.vsc xdac.xmatrix_xu0_0_dp 1
erc_d rc_d 0 dinp xdac.xmatrix_xu0_0_dp 1
erc_b rc_b 0 0 xdac.xmatrix_xu0_0_dp 1
xrc rc_d rc_g 0 rc_b sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5
erb_g rb_g 0 xdac.vsc xdac.xmatrix_xu0_0_dn 1
erb_d rb_d 0 dinn xdac.xmatrix_xu0_0_dn 1
erb_b rb_b 0 0 xdac.xmatrix_xu0_0_dn 1
xrb rb_d rb_g 0 rb_b sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5

* every node is kept from 190 ns, after the latches have left the metastable state of the operating
* point, and written for bigsteer measure voltages
.nodeset v(dinp)=0.9 v(dinn)=0.9 v(doutp)=0.9 v(doutn)=0.9
.options klu method=gear
.save all
.save @m.xrc.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xrb.msky130_fd_pr__nfet_03v3_nvt[vdsat]
.tran 0.1n 450n 190n 1n

.control
run
set filetype=binary
write voltages.raw
meas tran rest_p avg v(dinp) from=200n to=220n
meas tran low_p min v(dinp) from=225n to=325n
meas tran low_p_at min_at v(dinp) from=225n to=325n
meas tran rest_n avg v(dinn) from=350n to=370n
meas tran low_n min v(dinn) from=375n to=450n
meas tran low_n_at min_at v(dinn) from=375n to=450n
let margin_p = v(rc_d) - @m.xrc.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let margin_n = v(rb_d) - @m.xrb.msky130_fd_pr__nfet_03v3_nvt[vdsat]
meas tran stack_p find margin_p at=low_p_at
meas tran stack_n find margin_n at=low_n_at
let tia_dip_mv = max(rest_p - low_p, rest_n - low_n) * 1e3
let tia_stack_margin_mv = min(stack_p, stack_n) * 1e3
print tia_dip_mv
print tia_stack_margin_mv
.endc
.end
