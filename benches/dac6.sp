bigsteer block bench: dac6 through codes 0, 1, 7, 8, 21, 42, 56 and 63 at 20 MS/s, trim code 8

.param vref=0.3 vout=0.9 tr=0.3n

vdd vdd 0 {vdd}
vref vref 0 {vref}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vout iout 0 {vout}
voutb ioutb 0 {vout}

* the code changes on the falling CLK edges, so code k of the list (0 to 7) is captured at
* 50 k + 100 ns, latched by the cells at 50 k + 125 ns and read in the 5 ns before 50 k + 175 ns
* code 0 is held two periods before it is latched, because the operating point leaves the latches and
* flops metastable and the first clock edges pull the bias lines away for about a period
vclk clk 0 pulse({vdd} 0 25n {tr} {tr} {25n-tr} 50n)
vd0 d0 0 pwl(0 0 125n 0 {125n+tr} {vdd} 225n {vdd} {225n+tr} 0 275n 0 {275n+tr} {vdd} 325n {vdd} {325n+tr} 0 425n 0 {425n+tr} {vdd})
vd1 d1 0 pwl(0 0 175n 0 {175n+tr} {vdd} 225n {vdd} {225n+tr} 0 325n 0 {325n+tr} {vdd} 375n {vdd} {375n+tr} 0 425n 0 {425n+tr} {vdd})
vd2 d2 0 pwl(0 0 175n 0 {175n+tr} {vdd} 225n {vdd} {225n+tr} 0 275n 0 {275n+tr} {vdd} 325n {vdd} {325n+tr} 0 425n 0 {425n+tr} {vdd})
vd3 d3 0 pwl(0 0 225n 0 {225n+tr} {vdd} 275n {vdd} {275n+tr} 0 325n 0 {325n+tr} {vdd})
vd4 d4 0 pwl(0 0 275n 0 {275n+tr} {vdd} 325n {vdd} {325n+tr} 0 375n 0 {375n+tr} {vdd})
vd5 d5 0 pwl(0 0 325n 0 {325n+tr} {vdd})

* a time point at each edge of every window
vwindow window 0 pwl(0 0 170n 0 175n 0 220n 0 225n 0 270n 0 275n 0 320n 0 325n 0 370n 0 375n 0 420n 0 425n 0 470n 0 475n 0 520n 0 525n 0)

xdut vdd 0 d0 d1 d2 d3 d4 d5 clk trim0 trim1 trim2 trim3 vref iout ioutb dac6

.save i(vout) i(voutb) i(vdd)
* gear: the trapezoidal rule rang in the output currents of the extracted block by up to 6 % of code 1
.options klu method=gear
.tran 0.1n 525n 0 10n

.control
run

* a run cut short leaves the last windows empty or partial, and meas then reads zero or a part
let reached = vecmax(time)
if reached lt 524.99e-9
  echo dac6: no figure is given because the run ended at $&reached s before the window of code 63 closed
else
  * window levels (i(vout) is negative while the block sinks current from IOUT)
  meas tran out0 avg i(vout) from=170n to=175n
  meas tran outb0 avg i(voutb) from=170n to=175n
  meas tran out1 avg i(vout) from=220n to=225n
  meas tran outb1 avg i(voutb) from=220n to=225n
  meas tran out7 avg i(vout) from=270n to=275n
  meas tran outb7 avg i(voutb) from=270n to=275n
  meas tran out8 avg i(vout) from=320n to=325n
  meas tran outb8 avg i(voutb) from=320n to=325n
  meas tran out21 avg i(vout) from=370n to=375n
  meas tran outb21 avg i(voutb) from=370n to=375n
  meas tran out42 avg i(vout) from=420n to=425n
  meas tran outb42 avg i(voutb) from=420n to=425n
  meas tran out56 avg i(vout) from=470n to=475n
  meas tran outb56 avg i(voutb) from=470n to=475n
  meas tran out63 avg i(vout) from=520n to=525n
  meas tran outb63 avg i(voutb) from=520n to=525n

  * supply over the whole period of codes 0 and 63, latching edge to latching edge
  meas tran supply0 avg i(vdd) from=125n to=175n
  meas tran supply63 avg i(vdd) from=475n to=525n

  * every figure has a name of its own, so a window that is missing leaves it undefined and
  * nothing is printed for it, rather than a value left from another code
  foreach code 1 7 8 21 42 56
    let error$code = (out$code / ($code * out63 / 63) - 1) * 100
  end
  foreach code 0 1 7 8 21 42 56 63
    let sum$code = ((out$code + outb$code) / out63 - 1) * 100
  end
  let worst0 = sum0
  set last = 0
  foreach code 1 7 8 21 42 56 63
    let worst$code = (abs(sum$code) gt abs(worst$last)) * sum$code + (abs(sum$code) le abs(worst$last)) * worst$last
    set last = $code
  end

  let dac6_error_code1_pct = error1
  let dac6_error_code7_pct = error7
  let dac6_error_code8_pct = error8
  let dac6_error_code21_pct = error21
  let dac6_error_code42_pct = error42
  let dac6_error_code56_pct = error56
  let dac6_full_scale_ma = -out63 * 1e3
  let dac6_sum_error_pct = worst63
  let dac6_zero_ua = -out0 * 1e6
  let dac6_supply_code0_ma = -supply0 * 1e3
  let dac6_supply_code63_ma = -supply63 * 1e3
  print dac6_error_code1_pct
  print dac6_error_code7_pct
  print dac6_error_code8_pct
  print dac6_error_code21_pct
  print dac6_error_code42_pct
  print dac6_error_code56_pct
  print dac6_full_scale_ma
  print dac6_sum_error_pct
  print dac6_zero_ua
  print dac6_supply_code0_ma
  print dac6_supply_code63_ma
end
.endc
.end
