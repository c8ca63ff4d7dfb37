bigsteer decoder bench: therm3 stepped through codes 0 to 7 and back to 0 at 20 MHz

.param vdd=1.5
.param tr=0.5n cload=0.2p
* input delay after the falling CLK edge; the setup search below moves it
.param td=0

vdd vdd 0 {vdd}
ehalf half 0 vdd 0 0.5

* CLK rises at 25 ns and every 50 ns after; the code bits count up from the falling
* edges, so each code has half a period to reach the flops
vclk clk 0 pulse(0 {vdd} 25n {tr} {tr} {25n-tr} 50n)
vb0 b0 0 pulse(0 {vdd} {50n+td} {tr} {tr} {50n-tr} 100n)
vb1 b1 0 pulse(0 {vdd} {100n+td} {tr} {tr} {100n-tr} 200n)
vb2 b2 0 pulse(0 {vdd} {200n+td} {tr} {tr} {200n-tr} 400n)

xdut vdd 0 clk b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 therm3

* each output drives a matrix line: 16 selector inputs of a row line and its metal
c1 t1 0 {cload}
c2 t2 0 {cload}
c3 t3 0 {cload}
c4 t4 0 {cload}
c5 t5 0 {cload}
c6 t6 0 {cload}
c7 t7 0 {cload}

.options klu
.save v(clk) v(half) v(vdd) i(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.tran 0.1n 480n 0 0.5n

.control
* codes 0 to 7 are captured at 25 + 50 c ns and code 8 (0 again) at 425 ns; every
* output is read 24 ns after each edge, just before the cell latches open, and 49 ns
* after it, just before the next edge
* the first pass is the nominal timing; the others bisect the latest input change
* that is still captured, which the setup margin reports
let rise_time = 0.5n
set lo = 0
set hi = 25e-9
set trial = 0
set pass = 0
repeat 9
  alterparam td = $trial
  reset
  run
  let vsup = v(vdd)[0]
  let wrong = 0
  let c = 0
  while c < 9
    let code = c
    if c = 8
      let code = 0
    end
    foreach k 1 2 3 4 5 6 7
      foreach late 24n 49n
        let at = 25n + 50n * c + $late
        meas tran sample find v(t$k) at=$&at
        if code >= $k
          if sample < 0.9 * vsup
            let wrong = wrong + 1
          end
        else
          if sample > 0.1 * vsup
            let wrong = wrong + 1
          end
        end
      end
    end
    let c = c + 1
  end

  if $pass = 0
    * clock-to-output of every rising output and of the fall of all seven at 425 ns
    set wrong_nominal = "$&wrong"
    let worst = 0
    let least = 1
    let falling = 425n + rise_time / 2
    set missing = 0
    foreach k 1 2 3 4 5 6 7
      let edge = 25n + 50n * $k + rise_time / 2
      * a measure that finds no edge leaves its old value, so each starts from -1
      let out_up = -1
      meas tran out_up when v(t$k)=v(half) rise=1 td=$&edge
      let out_down = -1
      meas tran out_down when v(t$k)=v(half) fall=1 td=$&falling
      if out_up < 0
        set missing = 1
      end
      if out_down < 0
        set missing = 1
      end
      foreach delay out_up-edge out_down-falling
        let delay = $delay
        if delay > worst
          let worst = delay
        end
        if delay < least
          let least = delay
        end
      end
    end
    set worst = "$&worst"
    set least = "$&least"
    meas tran supply avg i(vdd) from=25n to=475n
    set supply = "$&supply"
  else
    if wrong = 0
      set lo = "$trial"
    else
      set hi = "$trial"
    end
  end
  let next = ($lo + $hi) / 2
  set trial = "$&next"
  let count = $pass + 1
  set pass = "$&count"
end

let therm_wrong = $wrong_nominal
let therm_setup_margin_ns = $lo * 1e9
let therm_supply_ua = -$supply * 1e6
print therm_wrong therm_setup_margin_ns therm_supply_ua
if $missing = 0
  let therm_clk_q_ns = $worst * 1e9
  let therm_clk_q_min_ns = $least * 1e9
  print therm_clk_q_ns therm_clk_q_min_ns
else
  echo therm: an output edge was not found, so no clock-to-output delay is given
end
.endc
.end
