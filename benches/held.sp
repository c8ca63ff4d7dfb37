bigsteer held-code bench: the trim code found at 27 C and 1.5 V, held over temperature and supply
* written by bigsteer cells from the sizes file and benches/held.template

* the bench sets its own temperature and supply, so each corner gives its process only
vdd vdd 0 {vdd}
vref vref 0 0.3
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

* copies of the trim string's base and of a segment of the mean length, near their voltages in the
* block, for the uncompensated current VREF / R (design review R12)
vbase sb 0 0.25
xsb0 sb sb1 0 sky130_fd_pr__res_high_po_2p85 l=35.64
xsb1 sb1 sb2 0 sky130_fd_pr__res_high_po_2p85 l=35.64
xsb2 sb2 sb3 0 sky130_fd_pr__res_high_po_2p85 l=35.64
xsb3 sb3 0 0 sky130_fd_pr__res_high_po_2p85 l=35.64
vseg ss 0 0.02
xss ss 0 0 sky130_fd_pr__res_high_po_2p85 l=1.98

.options klu

.control
* trim at 27 C and 1.5 V: the code whose output is nearest the aim, the unit current moved to the
* middle of the held code's drift band
let aim = 20u * (1 + 0.132 / 100)
set aim = "$&aim"
option temp=27.0
alter vdd dc = 1.5
set best = 0
set best_error = 1
let c = 0
while c lt 16
  let b3 = floor(c / 8)
  let b2 = floor((c - 8 * b3) / 4)
  let b1 = floor((c - 8 * b3 - 4 * b2) / 2)
  let b0 = c - 8 * b3 - 4 * b2 - 2 * b1
  let level = 1.5 * b0
  alter vt0 dc = $&level
  let level = 1.5 * b1
  alter vt1 dc = $&level
  let level = 1.5 * b2
  alter vt2 dc = $&level
  let level = 1.5 * b3
  alter vt3 dc = $&level
  set code = "$&c"
  op
  let error = abs(i(vm0) - $aim)
  if $best_error gt error
    set best_error = "$&error"
    set best = $code
    let held = i(vm0)
    set held = "$&held"
    let level = v(trim0)
    set level0 = "$&level"
    let level = v(trim1)
    set level1 = "$&level"
    let level = v(trim2)
    set level2 = "$&level"
    let level = v(trim3)
    set level3 = "$&level"
  end
  destroy all
  let c = $code + 1
end
alter vt0 dc = $level0
alter vt1 dc = $level1
alter vt2 dc = $level2
alter vt3 dc = $level3

* the held code over temperature at 1.5 V, and the uncompensated current of that code
option temp=0.0
op
let current = i(vm0)
set held_cold = "$&current"
let string = 0.25 / (-i(vbase)) + (15 - $best) * 0.02 / (-i(vseg))
let uncompensated = 0.3 / string
set string_cold = "$&uncompensated"
destroy all
option temp=27.0
op
let current = i(vm0)
set held_room = "$&current"
let string = 0.25 / (-i(vbase)) + (15 - $best) * 0.02 / (-i(vseg))
let uncompensated = 0.3 / string
set string_room = "$&uncompensated"
destroy all
option temp=70.0
op
let current = i(vm0)
set held_hot = "$&current"
let string = 0.25 / (-i(vbase)) + (15 - $best) * 0.02 / (-i(vseg))
let uncompensated = 0.3 / string
set string_hot = "$&uncompensated"
destroy all

* and over supply at 0, 27 and 70 C
option temp=0.0
alter vdd dc = 1.35
op
let current = i(vm0)
set low_0 = "$&current"
destroy all
alter vdd dc = 1.65
op
let current = i(vm0)
set high_0 = "$&current"
destroy all
option temp=27.0
alter vdd dc = 1.35
op
let current = i(vm0)
set low_27 = "$&current"
destroy all
alter vdd dc = 1.65
op
let current = i(vm0)
set high_27 = "$&current"
destroy all
option temp=70.0
alter vdd dc = 1.35
op
let current = i(vm0)
set low_70 = "$&current"
destroy all
alter vdd dc = 1.65
op
let current = i(vm0)
set high_70 = "$&current"
destroy all
alter vdd dc = 1.5

* a part at a step's midpoint (design review R18): VREF moved until the held code reads half a step
* below the aim at 27 C and 1.5 V, and then half a step above it, each part held at 0 C
option temp=27.0
alter vref dc = 0.29
op
let lowered = i(vm0)
let slope = ($held - lowered) / 0.01
let target = $aim * (1 - 1.48 / 200)
let level = 0.3 + (target - $held) / slope
set vref_low = "$&level"
let target = $aim * (1 + 1.48 / 200)
let level = 0.3 + (target - $held) / slope
set vref_high = "$&level"
destroy all
alter vref dc = $vref_low
op
let current = i(vm0)
set mid_low = "$&current"
destroy all
option temp=0.0
op
let current = i(vm0)
set mid_low_cold = "$&current"
destroy all
alter vref dc = $vref_high
op
let current = i(vm0)
set mid_high_cold = "$&current"
destroy all
option temp=27.0
op
let current = i(vm0)
set mid_high = "$&current"
destroy all
alter vref dc = 0.3

let ref_held_code = $best
let ref_held_ua = $held * 1e6
let ref_held_cold_pct = ($held_cold / $held - 1) * 100
let ref_held_hot_pct = ($held_hot / $held - 1) * 100
let ref_held_low_pct = ($low_27 / $held - 1) * 100
let ref_held_high_pct = ($high_27 / $held - 1) * 100
let ref_held_cold_low_pct = ($low_0 / $held - 1) * 100
let ref_held_cold_high_pct = ($high_0 / $held - 1) * 100
let ref_held_hot_low_pct = ($low_70 / $held - 1) * 100
let ref_held_hot_high_pct = ($high_70 / $held - 1) * 100
let ref_string_cold_pct = ($string_cold / $string_room - 1) * 100
let ref_string_hot_pct = ($string_hot / $string_room - 1) * 100
print ref_held_code ref_held_ua ref_held_cold_pct ref_held_hot_pct ref_held_low_pct ref_held_high_pct
print ref_held_cold_low_pct ref_held_cold_high_pct ref_held_hot_low_pct ref_held_hot_high_pct
let ref_held_mid_low_pct = ($mid_low / 20u - 1) * 100
let ref_held_mid_high_pct = ($mid_high / 20u - 1) * 100
let ref_held_mid_low_cold_pct = ($mid_low_cold / 20u - 1) * 100
let ref_held_mid_high_cold_pct = ($mid_high_cold / 20u - 1) * 100
print ref_string_cold_pct ref_string_hot_pct
print ref_held_mid_low_pct ref_held_mid_high_pct ref_held_mid_low_cold_pct ref_held_mid_high_cold_pct
.endc
.end
