bigsteer staircase probe: the tiled matrix through 64 codes at 20 MS/s
* written by benches/staircase_probe.py

.param iunit=20u vout=0.9 vsc=0.7 vlim=1.25

vdd vdd 0 {vdd}
vsc vsc 0 {vsc}
vlim vlim 0 {vlim}
vout iout 0 {vout}
voutb ioutb 0 {vout}
vclk clk 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)

* thermometer lines from bench sources, changing just after the rising edge as the decoders' would
vrow0 r0 0 pwl(0 0 451.00n 0 451.30n {vdd})
vrow1 r1 0 pwl(0 0 851.00n 0 851.30n {vdd})
vrow2 r2 0 pwl(0 0 1251.00n 0 1251.30n {vdd})
vrow3 r3 0 pwl(0 0 1651.00n 0 1651.30n {vdd})
vrow4 r4 0 pwl(0 0 2051.00n 0 2051.30n {vdd})
vrow5 r5 0 pwl(0 0 2451.00n 0 2451.30n {vdd})
vrow6 r6 0 pwl(0 0 2851.00n 0 2851.30n {vdd})
vcol0 c0 0 pwl(0 0 101.00n 0 101.30n {vdd} 451.00n {vdd} 451.30n 0 501.00n 0 501.30n {vdd} 851.00n {vdd} 851.30n 0 901.00n 0 901.30n {vdd} 1251.00n {vdd} 1251.30n 0 1301.00n 0 1301.30n {vdd} 1651.00n {vdd} 1651.30n 0 1701.00n 0 1701.30n {vdd} 2051.00n {vdd} 2051.30n 0 2101.00n 0 2101.30n {vdd} 2451.00n {vdd} 2451.30n 0 2501.00n 0 2501.30n {vdd} 2851.00n {vdd} 2851.30n 0 2901.00n 0 2901.30n {vdd})
vcol1 c1 0 pwl(0 0 151.00n 0 151.30n {vdd} 451.00n {vdd} 451.30n 0 551.00n 0 551.30n {vdd} 851.00n {vdd} 851.30n 0 951.00n 0 951.30n {vdd} 1251.00n {vdd} 1251.30n 0 1351.00n 0 1351.30n {vdd} 1651.00n {vdd} 1651.30n 0 1751.00n 0 1751.30n {vdd} 2051.00n {vdd} 2051.30n 0 2151.00n 0 2151.30n {vdd} 2451.00n {vdd} 2451.30n 0 2551.00n 0 2551.30n {vdd} 2851.00n {vdd} 2851.30n 0 2951.00n 0 2951.30n {vdd})
vcol2 c2 0 pwl(0 0 201.00n 0 201.30n {vdd} 451.00n {vdd} 451.30n 0 601.00n 0 601.30n {vdd} 851.00n {vdd} 851.30n 0 1001.00n 0 1001.30n {vdd} 1251.00n {vdd} 1251.30n 0 1401.00n 0 1401.30n {vdd} 1651.00n {vdd} 1651.30n 0 1801.00n 0 1801.30n {vdd} 2051.00n {vdd} 2051.30n 0 2201.00n 0 2201.30n {vdd} 2451.00n {vdd} 2451.30n 0 2601.00n 0 2601.30n {vdd} 2851.00n {vdd} 2851.30n 0 3001.00n 0 3001.30n {vdd})
vcol3 c3 0 pwl(0 0 251.00n 0 251.30n {vdd} 451.00n {vdd} 451.30n 0 651.00n 0 651.30n {vdd} 851.00n {vdd} 851.30n 0 1051.00n 0 1051.30n {vdd} 1251.00n {vdd} 1251.30n 0 1451.00n 0 1451.30n {vdd} 1651.00n {vdd} 1651.30n 0 1851.00n 0 1851.30n {vdd} 2051.00n {vdd} 2051.30n 0 2251.00n 0 2251.30n {vdd} 2451.00n {vdd} 2451.30n 0 2651.00n 0 2651.30n {vdd} 2851.00n {vdd} 2851.30n 0 3051.00n 0 3051.30n {vdd})
vcol4 c4 0 pwl(0 0 301.00n 0 301.30n {vdd} 451.00n {vdd} 451.30n 0 701.00n 0 701.30n {vdd} 851.00n {vdd} 851.30n 0 1101.00n 0 1101.30n {vdd} 1251.00n {vdd} 1251.30n 0 1501.00n 0 1501.30n {vdd} 1651.00n {vdd} 1651.30n 0 1901.00n 0 1901.30n {vdd} 2051.00n {vdd} 2051.30n 0 2301.00n 0 2301.30n {vdd} 2451.00n {vdd} 2451.30n 0 2701.00n 0 2701.30n {vdd} 2851.00n {vdd} 2851.30n 0 3101.00n 0 3101.30n {vdd})
vcol5 c5 0 pwl(0 0 351.00n 0 351.30n {vdd} 451.00n {vdd} 451.30n 0 751.00n 0 751.30n {vdd} 851.00n {vdd} 851.30n 0 1151.00n 0 1151.30n {vdd} 1251.00n {vdd} 1251.30n 0 1551.00n 0 1551.30n {vdd} 1651.00n {vdd} 1651.30n 0 1951.00n 0 1951.30n {vdd} 2051.00n {vdd} 2051.30n 0 2351.00n 0 2351.30n {vdd} 2451.00n {vdd} 2451.30n 0 2751.00n 0 2751.30n {vdd} 2851.00n {vdd} 2851.30n 0 3151.00n 0 3151.30n {vdd})
vcol6 c6 0 pwl(0 0 401.00n 0 401.30n {vdd} 451.00n {vdd} 451.30n 0 801.00n 0 801.30n {vdd} 851.00n {vdd} 851.30n 0 1201.00n 0 1201.30n {vdd} 1251.00n {vdd} 1251.30n 0 1601.00n 0 1601.30n {vdd} 1651.00n {vdd} 1651.30n 0 2001.00n 0 2001.30n {vdd} 2051.00n {vdd} 2051.30n 0 2401.00n 0 2401.30n {vdd} 2451.00n {vdd} 2451.30n 0 2801.00n 0 2801.30n {vdd} 2851.00n {vdd} 2851.30n 0 3201.00n 0 3201.30n {vdd})

* a time point at each edge of every window
vwindow window 0 pwl(0 0 120.0n 0 125.0n 0 170.0n 0 175.0n 0 220.0n 0 225.0n 0 270.0n 0 275.0n 0 320.0n 0 325.0n 0 370.0n 0 375.0n 0 420.0n 0 425.0n 0 470.0n 0 475.0n 0 520.0n 0 525.0n 0 570.0n 0 575.0n 0 620.0n 0 625.0n 0 670.0n 0 675.0n 0 720.0n 0 725.0n 0 770.0n 0 775.0n 0 820.0n 0 825.0n 0 870.0n 0 875.0n 0 920.0n 0 925.0n 0 970.0n 0 975.0n 0 1020.0n 0 1025.0n 0 1070.0n 0 1075.0n 0 1120.0n 0 1125.0n 0 1170.0n 0 1175.0n 0 1220.0n 0 1225.0n 0 1270.0n 0 1275.0n 0 1320.0n 0 1325.0n 0 1370.0n 0 1375.0n 0 1420.0n 0 1425.0n 0 1470.0n 0 1475.0n 0 1520.0n 0 1525.0n 0 1570.0n 0 1575.0n 0 1620.0n 0 1625.0n 0 1670.0n 0 1675.0n 0 1720.0n 0 1725.0n 0 1770.0n 0 1775.0n 0 1820.0n 0 1825.0n 0 1870.0n 0 1875.0n 0 1920.0n 0 1925.0n 0 1970.0n 0 1975.0n 0 2020.0n 0 2025.0n 0 2070.0n 0 2075.0n 0 2120.0n 0 2125.0n 0 2170.0n 0 2175.0n 0 2220.0n 0 2225.0n 0 2270.0n 0 2275.0n 0 2320.0n 0 2325.0n 0 2370.0n 0 2375.0n 0 2420.0n 0 2425.0n 0 2470.0n 0 2475.0n 0 2520.0n 0 2525.0n 0 2570.0n 0 2575.0n 0 2620.0n 0 2625.0n 0 2670.0n 0 2675.0n 0 2720.0n 0 2725.0n 0 2770.0n 0 2775.0n 0 2820.0n 0 2825.0n 0 2870.0n 0 2875.0n 0 2920.0n 0 2925.0n 0 2970.0n 0 2975.0n 0 3020.0n 0 3025.0n 0 3070.0n 0 3075.0n 0 3120.0n 0 3125.0n 0 3170.0n 0 3175.0n 0 3220.0n 0 3225.0n 0 3270.0n 0 3275.0n 0)

* one mirror output per row
iref0 vdd vbc0 {iunit}
iref1 vdd vbc1 {iunit}
iref2 vdd vbc2 {iunit}
iref3 vdd vbc3 {iunit}
iref4 vdd vbc4 {iunit}
iref5 vdd vbc5 {iunit}
iref6 vdd vbc6 {iunit}
iref7 vdd vbc7 {iunit}
xmatrix vdd 0 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 c4 c5 c6 clk vlim vsc vbc0 vbc1 vbc2 vbc3 vbc4 vbc5 vbc6 vbc7 iout ioutb matrix

.save i(vout) i(voutb)
.options klu trtol=40 reltol=0.003
.tran 0.1n 3275n 0 10n

.control
run
meas tran level0 avg i(vout) from=120.0n to=125.0n
meas tran level1 avg i(vout) from=170.0n to=175.0n
meas tran level2 avg i(vout) from=220.0n to=225.0n
meas tran level3 avg i(vout) from=270.0n to=275.0n
meas tran level4 avg i(vout) from=320.0n to=325.0n
meas tran level5 avg i(vout) from=370.0n to=375.0n
meas tran level6 avg i(vout) from=420.0n to=425.0n
meas tran level7 avg i(vout) from=470.0n to=475.0n
meas tran level8 avg i(vout) from=520.0n to=525.0n
meas tran level9 avg i(vout) from=570.0n to=575.0n
meas tran level10 avg i(vout) from=620.0n to=625.0n
meas tran level11 avg i(vout) from=670.0n to=675.0n
meas tran level12 avg i(vout) from=720.0n to=725.0n
meas tran level13 avg i(vout) from=770.0n to=775.0n
meas tran level14 avg i(vout) from=820.0n to=825.0n
meas tran level15 avg i(vout) from=870.0n to=875.0n
meas tran level16 avg i(vout) from=920.0n to=925.0n
meas tran level17 avg i(vout) from=970.0n to=975.0n
meas tran level18 avg i(vout) from=1020.0n to=1025.0n
meas tran level19 avg i(vout) from=1070.0n to=1075.0n
meas tran level20 avg i(vout) from=1120.0n to=1125.0n
meas tran level21 avg i(vout) from=1170.0n to=1175.0n
meas tran level22 avg i(vout) from=1220.0n to=1225.0n
meas tran level23 avg i(vout) from=1270.0n to=1275.0n
meas tran level24 avg i(vout) from=1320.0n to=1325.0n
meas tran level25 avg i(vout) from=1370.0n to=1375.0n
meas tran level26 avg i(vout) from=1420.0n to=1425.0n
meas tran level27 avg i(vout) from=1470.0n to=1475.0n
meas tran level28 avg i(vout) from=1520.0n to=1525.0n
meas tran level29 avg i(vout) from=1570.0n to=1575.0n
meas tran level30 avg i(vout) from=1620.0n to=1625.0n
meas tran level31 avg i(vout) from=1670.0n to=1675.0n
meas tran level32 avg i(vout) from=1720.0n to=1725.0n
meas tran level33 avg i(vout) from=1770.0n to=1775.0n
meas tran level34 avg i(vout) from=1820.0n to=1825.0n
meas tran level35 avg i(vout) from=1870.0n to=1875.0n
meas tran level36 avg i(vout) from=1920.0n to=1925.0n
meas tran level37 avg i(vout) from=1970.0n to=1975.0n
meas tran level38 avg i(vout) from=2020.0n to=2025.0n
meas tran level39 avg i(vout) from=2070.0n to=2075.0n
meas tran level40 avg i(vout) from=2120.0n to=2125.0n
meas tran level41 avg i(vout) from=2170.0n to=2175.0n
meas tran level42 avg i(vout) from=2220.0n to=2225.0n
meas tran level43 avg i(vout) from=2270.0n to=2275.0n
meas tran level44 avg i(vout) from=2320.0n to=2325.0n
meas tran level45 avg i(vout) from=2370.0n to=2375.0n
meas tran level46 avg i(vout) from=2420.0n to=2425.0n
meas tran level47 avg i(vout) from=2470.0n to=2475.0n
meas tran level48 avg i(vout) from=2520.0n to=2525.0n
meas tran level49 avg i(vout) from=2570.0n to=2575.0n
meas tran level50 avg i(vout) from=2620.0n to=2625.0n
meas tran level51 avg i(vout) from=2670.0n to=2675.0n
meas tran level52 avg i(vout) from=2720.0n to=2725.0n
meas tran level53 avg i(vout) from=2770.0n to=2775.0n
meas tran level54 avg i(vout) from=2820.0n to=2825.0n
meas tran level55 avg i(vout) from=2870.0n to=2875.0n
meas tran level56 avg i(vout) from=2920.0n to=2925.0n
meas tran level57 avg i(vout) from=2970.0n to=2975.0n
meas tran level58 avg i(vout) from=3020.0n to=3025.0n
meas tran level59 avg i(vout) from=3070.0n to=3075.0n
meas tran level60 avg i(vout) from=3120.0n to=3125.0n
meas tran level61 avg i(vout) from=3170.0n to=3175.0n
meas tran level62 avg i(vout) from=3220.0n to=3225.0n
meas tran level63 avg i(vout) from=3270.0n to=3275.0n
let lsb = (level0 - level63) / 63
let probe_full_scale_ma = (level0 - level63) * 1e3
print probe_full_scale_ma
let probe_level00_lsb = (level0 - level0) / lsb
print probe_level00_lsb
let probe_level01_lsb = (level0 - level1) / lsb
print probe_level01_lsb
let probe_level02_lsb = (level0 - level2) / lsb
print probe_level02_lsb
let probe_level03_lsb = (level0 - level3) / lsb
print probe_level03_lsb
let probe_level04_lsb = (level0 - level4) / lsb
print probe_level04_lsb
let probe_level05_lsb = (level0 - level5) / lsb
print probe_level05_lsb
let probe_level06_lsb = (level0 - level6) / lsb
print probe_level06_lsb
let probe_level07_lsb = (level0 - level7) / lsb
print probe_level07_lsb
let probe_level08_lsb = (level0 - level8) / lsb
print probe_level08_lsb
let probe_level09_lsb = (level0 - level9) / lsb
print probe_level09_lsb
let probe_level10_lsb = (level0 - level10) / lsb
print probe_level10_lsb
let probe_level11_lsb = (level0 - level11) / lsb
print probe_level11_lsb
let probe_level12_lsb = (level0 - level12) / lsb
print probe_level12_lsb
let probe_level13_lsb = (level0 - level13) / lsb
print probe_level13_lsb
let probe_level14_lsb = (level0 - level14) / lsb
print probe_level14_lsb
let probe_level15_lsb = (level0 - level15) / lsb
print probe_level15_lsb
let probe_level16_lsb = (level0 - level16) / lsb
print probe_level16_lsb
let probe_level17_lsb = (level0 - level17) / lsb
print probe_level17_lsb
let probe_level18_lsb = (level0 - level18) / lsb
print probe_level18_lsb
let probe_level19_lsb = (level0 - level19) / lsb
print probe_level19_lsb
let probe_level20_lsb = (level0 - level20) / lsb
print probe_level20_lsb
let probe_level21_lsb = (level0 - level21) / lsb
print probe_level21_lsb
let probe_level22_lsb = (level0 - level22) / lsb
print probe_level22_lsb
let probe_level23_lsb = (level0 - level23) / lsb
print probe_level23_lsb
let probe_level24_lsb = (level0 - level24) / lsb
print probe_level24_lsb
let probe_level25_lsb = (level0 - level25) / lsb
print probe_level25_lsb
let probe_level26_lsb = (level0 - level26) / lsb
print probe_level26_lsb
let probe_level27_lsb = (level0 - level27) / lsb
print probe_level27_lsb
let probe_level28_lsb = (level0 - level28) / lsb
print probe_level28_lsb
let probe_level29_lsb = (level0 - level29) / lsb
print probe_level29_lsb
let probe_level30_lsb = (level0 - level30) / lsb
print probe_level30_lsb
let probe_level31_lsb = (level0 - level31) / lsb
print probe_level31_lsb
let probe_level32_lsb = (level0 - level32) / lsb
print probe_level32_lsb
let probe_level33_lsb = (level0 - level33) / lsb
print probe_level33_lsb
let probe_level34_lsb = (level0 - level34) / lsb
print probe_level34_lsb
let probe_level35_lsb = (level0 - level35) / lsb
print probe_level35_lsb
let probe_level36_lsb = (level0 - level36) / lsb
print probe_level36_lsb
let probe_level37_lsb = (level0 - level37) / lsb
print probe_level37_lsb
let probe_level38_lsb = (level0 - level38) / lsb
print probe_level38_lsb
let probe_level39_lsb = (level0 - level39) / lsb
print probe_level39_lsb
let probe_level40_lsb = (level0 - level40) / lsb
print probe_level40_lsb
let probe_level41_lsb = (level0 - level41) / lsb
print probe_level41_lsb
let probe_level42_lsb = (level0 - level42) / lsb
print probe_level42_lsb
let probe_level43_lsb = (level0 - level43) / lsb
print probe_level43_lsb
let probe_level44_lsb = (level0 - level44) / lsb
print probe_level44_lsb
let probe_level45_lsb = (level0 - level45) / lsb
print probe_level45_lsb
let probe_level46_lsb = (level0 - level46) / lsb
print probe_level46_lsb
let probe_level47_lsb = (level0 - level47) / lsb
print probe_level47_lsb
let probe_level48_lsb = (level0 - level48) / lsb
print probe_level48_lsb
let probe_level49_lsb = (level0 - level49) / lsb
print probe_level49_lsb
let probe_level50_lsb = (level0 - level50) / lsb
print probe_level50_lsb
let probe_level51_lsb = (level0 - level51) / lsb
print probe_level51_lsb
let probe_level52_lsb = (level0 - level52) / lsb
print probe_level52_lsb
let probe_level53_lsb = (level0 - level53) / lsb
print probe_level53_lsb
let probe_level54_lsb = (level0 - level54) / lsb
print probe_level54_lsb
let probe_level55_lsb = (level0 - level55) / lsb
print probe_level55_lsb
let probe_level56_lsb = (level0 - level56) / lsb
print probe_level56_lsb
let probe_level57_lsb = (level0 - level57) / lsb
print probe_level57_lsb
let probe_level58_lsb = (level0 - level58) / lsb
print probe_level58_lsb
let probe_level59_lsb = (level0 - level59) / lsb
print probe_level59_lsb
let probe_level60_lsb = (level0 - level60) / lsb
print probe_level60_lsb
let probe_level61_lsb = (level0 - level61) / lsb
print probe_level61_lsb
let probe_level62_lsb = (level0 - level62) / lsb
print probe_level62_lsb
let probe_level63_lsb = (level0 - level63) / lsb
print probe_level63_lsb
.endc
.end
