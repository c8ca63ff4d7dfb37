bigsteer linearity check: dac6 held at codes 0, 32 and 63 for two periods each, trim code 8
* written by bigsteer bench linearity

.param vref=0.3 vout=0.9 tr=0.3n

vdd vdd 0 {vdd}
vref vref 0 {vref}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* the figures are the currents through the 0 V sources, whatever holds the outputs
vsense iout hold 0
vsenseb ioutb holdb 0
vhold hold 0 {vout}
vholdb holdb 0 {vout}

vclk clk 0 pulse({vdd} 0 25.0n {tr} {tr} {25.0n-tr} 50.0n)
vd0 d0 0 pwl(0 0 225.0n 0 225.3n {vdd})
vd1 d1 0 pwl(0 0 225.0n 0 225.3n {vdd})
vd2 d2 0 pwl(0 0 225.0n 0 225.3n {vdd})
vd3 d3 0 pwl(0 0 225.0n 0 225.3n {vdd})
vd4 d4 0 pwl(0 0 225.0n 0 225.3n {vdd})
vd5 d5 0 pwl(0 0 125.0n 0 125.3n {vdd})

* a time point at each edge of every window
vwindow window 0 pwl(0 0 170.0n 0 175.0n 0 270.0n 0 275.0n 0 370.0n 0 375.0n 0)

xdut vdd 0 d0 d1 d2 d3 d4 d5 clk trim0 trim1 trim2 trim3 vref iout ioutb dac6

.save i(vsense) i(vsenseb)
.options klu trtol=40 reltol=0.003
.tran 0.1n 375.0n 0 10n

.control
run
* currents into IOUT and IOUTB are the negatives of the sense currents
meas tran out0 avg i(vsense) from=170.0n to=175.0n
meas tran outb0 avg i(vsenseb) from=170.0n to=175.0n
let diff0 = outb0 - out0
meas tran out32 avg i(vsense) from=270.0n to=275.0n
meas tran outb32 avg i(vsenseb) from=270.0n to=275.0n
let diff32 = outb32 - out32
meas tran out63 avg i(vsense) from=370.0n to=375.0n
meas tran outb63 avg i(vsenseb) from=370.0n to=375.0n
let diff63 = outb63 - out63
let lsb = (diff63 - diff0) / 63
let level_code32_lsb = (diff32 - diff0) / lsb
let inl_code32_lsb = level_code32_lsb - 32
let full_scale_ma = -out63 * 1e3
print level_code32_lsb
print inl_code32_lsb
print full_scale_ma
.endc
.end
