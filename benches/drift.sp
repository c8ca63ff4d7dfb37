bigsteer resistor drift: the bias cell's res_high_po at a fixed current

vdd vdd 0 {vdd}
iref vdd vbc 20u
vsc vsc 0 0.7
vlim vlim 0 0
vout iout 0 0.9
voutb ioutb 0 0.9
xbias vdd 0 0 0 0 0 vlim vsc vbn vbc iout ioutb bias_cell

.options klu
.control
op
let bias_res_kohm = (v(vbc)-v(vbn))/20e-6/1e3
print bias_res_kohm
.endc
.end
