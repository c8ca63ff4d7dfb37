bigsteer full-scale bench: the reference and the matrix at code 63, untrimmed at trim code 8
* written by bigsteer bench fullscale

.param vref=0.3 vout=0.9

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

von on 0 {vdd}
vclk clk 0 0

xref vdd 0 0 vref trim0 trim1 trim2 trim3 vbc0 vbc1 vbc2 vbc3 vbc4 vbc5 vbc6 vbc7 vsc vlim reference
xmatrix vdd 0 on on on on on on on on on on on on on on clk vlim vsc vbc0 vbc1 vbc2 vbc3 vbc4 vbc5 vbc6 vbc7 iout ioutb matrix

.options klu

.control
op
let full_scale_ma = -i(vsense) * 1e3
print full_scale_ma
.endc
.end
