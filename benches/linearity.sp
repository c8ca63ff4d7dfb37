bigsteer linearity bench: dac6 through the 64-code staircase at 20 MS/s into the tia, trim code 8
* written by bigsteer bench linearity

.param vref=0.3 vocm=0.9 tr=0.3n

vdd vdd 0 {vdd}
vref vref 0 {vref}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* the figures are the currents through the 0 V sources, whatever the load
vsense iout inp 0
vsenseb ioutb inn 0
vocm vocm 0 {vocm}
xload vdd 0 inp inn outp outn vocm tia
cloadp outp 0 1p
cloadn outn 0 1p

vclk clk 0 pulse({vdd} 0 25.0n {tr} {tr} {25.0n-tr} 50.0n)
vd0 d0 0 pwl(0 0 75.0n 0 75.3n {vdd} 125.0n {vdd} 125.3n 0 175.0n 0 175.3n {vdd} 225.0n {vdd} 225.3n 0 275.0n 0 275.3n {vdd} 325.0n {vdd} 325.3n 0 375.0n 0 375.3n {vdd} 425.0n {vdd} 425.3n 0 475.0n 0 475.3n {vdd} 525.0n {vdd} 525.3n 0 575.0n 0 575.3n {vdd} 625.0n {vdd} 625.3n 0 675.0n 0 675.3n {vdd} 725.0n {vdd} 725.3n 0 775.0n 0 775.3n {vdd} 825.0n {vdd} 825.3n 0 875.0n 0 875.3n {vdd} 925.0n {vdd} 925.3n 0 975.0n 0 975.3n {vdd} 1025.0n {vdd} 1025.3n 0 1075.0n 0 1075.3n {vdd} 1125.0n {vdd} 1125.3n 0 1175.0n 0 1175.3n {vdd} 1225.0n {vdd} 1225.3n 0 1275.0n 0 1275.3n {vdd} 1325.0n {vdd} 1325.3n 0 1375.0n 0 1375.3n {vdd} 1425.0n {vdd} 1425.3n 0 1475.0n 0 1475.3n {vdd} 1525.0n {vdd} 1525.3n 0 1575.0n 0 1575.3n {vdd} 1625.0n {vdd} 1625.3n 0 1675.0n 0 1675.3n {vdd} 1725.0n {vdd} 1725.3n 0 1775.0n 0 1775.3n {vdd} 1825.0n {vdd} 1825.3n 0 1875.0n 0 1875.3n {vdd} 1925.0n {vdd} 1925.3n 0 1975.0n 0 1975.3n {vdd} 2025.0n {vdd} 2025.3n 0 2075.0n 0 2075.3n {vdd} 2125.0n {vdd} 2125.3n 0 2175.0n 0 2175.3n {vdd} 2225.0n {vdd} 2225.3n 0 2275.0n 0 2275.3n {vdd} 2325.0n {vdd} 2325.3n 0 2375.0n 0 2375.3n {vdd} 2425.0n {vdd} 2425.3n 0 2475.0n 0 2475.3n {vdd} 2525.0n {vdd} 2525.3n 0 2575.0n 0 2575.3n {vdd} 2625.0n {vdd} 2625.3n 0 2675.0n 0 2675.3n {vdd} 2725.0n {vdd} 2725.3n 0 2775.0n 0 2775.3n {vdd} 2825.0n {vdd} 2825.3n 0 2875.0n 0 2875.3n {vdd} 2925.0n {vdd} 2925.3n 0 2975.0n 0 2975.3n {vdd} 3025.0n {vdd} 3025.3n 0 3075.0n 0 3075.3n {vdd} 3125.0n {vdd} 3125.3n 0 3175.0n 0 3175.3n {vdd})
vd1 d1 0 pwl(0 0 125.0n 0 125.3n {vdd} 225.0n {vdd} 225.3n 0 325.0n 0 325.3n {vdd} 425.0n {vdd} 425.3n 0 525.0n 0 525.3n {vdd} 625.0n {vdd} 625.3n 0 725.0n 0 725.3n {vdd} 825.0n {vdd} 825.3n 0 925.0n 0 925.3n {vdd} 1025.0n {vdd} 1025.3n 0 1125.0n 0 1125.3n {vdd} 1225.0n {vdd} 1225.3n 0 1325.0n 0 1325.3n {vdd} 1425.0n {vdd} 1425.3n 0 1525.0n 0 1525.3n {vdd} 1625.0n {vdd} 1625.3n 0 1725.0n 0 1725.3n {vdd} 1825.0n {vdd} 1825.3n 0 1925.0n 0 1925.3n {vdd} 2025.0n {vdd} 2025.3n 0 2125.0n 0 2125.3n {vdd} 2225.0n {vdd} 2225.3n 0 2325.0n 0 2325.3n {vdd} 2425.0n {vdd} 2425.3n 0 2525.0n 0 2525.3n {vdd} 2625.0n {vdd} 2625.3n 0 2725.0n 0 2725.3n {vdd} 2825.0n {vdd} 2825.3n 0 2925.0n 0 2925.3n {vdd} 3025.0n {vdd} 3025.3n 0 3125.0n 0 3125.3n {vdd})
vd2 d2 0 pwl(0 0 225.0n 0 225.3n {vdd} 425.0n {vdd} 425.3n 0 625.0n 0 625.3n {vdd} 825.0n {vdd} 825.3n 0 1025.0n 0 1025.3n {vdd} 1225.0n {vdd} 1225.3n 0 1425.0n 0 1425.3n {vdd} 1625.0n {vdd} 1625.3n 0 1825.0n 0 1825.3n {vdd} 2025.0n {vdd} 2025.3n 0 2225.0n 0 2225.3n {vdd} 2425.0n {vdd} 2425.3n 0 2625.0n 0 2625.3n {vdd} 2825.0n {vdd} 2825.3n 0 3025.0n 0 3025.3n {vdd})
vd3 d3 0 pwl(0 0 425.0n 0 425.3n {vdd} 825.0n {vdd} 825.3n 0 1225.0n 0 1225.3n {vdd} 1625.0n {vdd} 1625.3n 0 2025.0n 0 2025.3n {vdd} 2425.0n {vdd} 2425.3n 0 2825.0n 0 2825.3n {vdd})
vd4 d4 0 pwl(0 0 825.0n 0 825.3n {vdd} 1625.0n {vdd} 1625.3n 0 2425.0n 0 2425.3n {vdd})
vd5 d5 0 pwl(0 0 1625.0n 0 1625.3n {vdd})

* a time point at each edge of every window
vwindow window 0 pwl(0 0 120.0n 0 125.0n 0 170.0n 0 175.0n 0 220.0n 0 225.0n 0 270.0n 0 275.0n 0 320.0n 0 325.0n 0 370.0n 0 375.0n 0 420.0n 0 425.0n 0 470.0n 0 475.0n 0 520.0n 0 525.0n 0 570.0n 0 575.0n 0 620.0n 0 625.0n 0 670.0n 0 675.0n 0 720.0n 0 725.0n 0 770.0n 0 775.0n 0 820.0n 0 825.0n 0 870.0n 0 875.0n 0 920.0n 0 925.0n 0 970.0n 0 975.0n 0 1020.0n 0 1025.0n 0 1070.0n 0 1075.0n 0 1120.0n 0 1125.0n 0 1170.0n 0 1175.0n 0 1220.0n 0 1225.0n 0 1270.0n 0 1275.0n 0 1320.0n 0 1325.0n 0 1370.0n 0 1375.0n 0 1420.0n 0 1425.0n 0 1470.0n 0 1475.0n 0 1520.0n 0 1525.0n 0 1570.0n 0 1575.0n 0 1620.0n 0 1625.0n 0 1670.0n 0 1675.0n 0 1720.0n 0 1725.0n 0 1770.0n 0 1775.0n 0 1820.0n 0 1825.0n 0 1870.0n 0 1875.0n 0 1920.0n 0 1925.0n 0 1970.0n 0 1975.0n 0 2020.0n 0 2025.0n 0 2070.0n 0 2075.0n 0 2120.0n 0 2125.0n 0 2170.0n 0 2175.0n 0 2220.0n 0 2225.0n 0 2270.0n 0 2275.0n 0 2320.0n 0 2325.0n 0 2370.0n 0 2375.0n 0 2420.0n 0 2425.0n 0 2470.0n 0 2475.0n 0 2520.0n 0 2525.0n 0 2570.0n 0 2575.0n 0 2620.0n 0 2625.0n 0 2670.0n 0 2675.0n 0 2720.0n 0 2725.0n 0 2770.0n 0 2775.0n 0 2820.0n 0 2825.0n 0 2870.0n 0 2875.0n 0 2920.0n 0 2925.0n 0 2970.0n 0 2975.0n 0 3020.0n 0 3025.0n 0 3070.0n 0 3075.0n 0 3120.0n 0 3125.0n 0 3170.0n 0 3175.0n 0 3220.0n 0 3225.0n 0 3270.0n 0 3275.0n 0)

xdut vdd 0 d0 d1 d2 d3 d4 d5 clk trim0 trim1 trim2 trim3 vref iout ioutb dac6

.save i(vsense) i(vsenseb) v(outp) v(outn)
.options klu trtol=40 reltol=0.003
.tran 0.1n 3275.0n 0 10n

.control
run
set filetype=ascii
write linearity.raw i(vsense) i(vsenseb) v(outp) v(outn)
.endc
.end
