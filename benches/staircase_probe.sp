bigsteer staircase probe: the unit-cell matrix through 64 codes at 20 MS/s
* written by benches/staircase_probe.py

.param iunit=20u vout=0.9 vsc=0.7 vlim=1.25

vdd vdd 0 {vdd}
vsc vsc 0 {vsc}
vlim vlim 0 {vlim}
vout iout 0 {vout}
voutb ioutb 0 {vout}
vclk clk 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)

* thermometer lines: rows full below code // 8, columns below code % 8 in the next row
vrow0 row0 0 pwl(0 0 451.00n 0 451.30n {vdd})
vrow1 row1 0 pwl(0 0 851.00n 0 851.30n {vdd})
vrow2 row2 0 pwl(0 0 1251.00n 0 1251.30n {vdd})
vrow3 row3 0 pwl(0 0 1651.00n 0 1651.30n {vdd})
vrow4 row4 0 pwl(0 0 2051.00n 0 2051.30n {vdd})
vrow5 row5 0 pwl(0 0 2451.00n 0 2451.30n {vdd})
vrow6 row6 0 pwl(0 0 2851.00n 0 2851.30n {vdd})
vrow7 row7 0 pwl(0 0)
vcol0 col0 0 pwl(0 0 101.00n 0 101.30n {vdd} 451.00n {vdd} 451.30n 0 501.00n 0 501.30n {vdd} 851.00n {vdd} 851.30n 0 901.00n 0 901.30n {vdd} 1251.00n {vdd} 1251.30n 0 1301.00n 0 1301.30n {vdd} 1651.00n {vdd} 1651.30n 0 1701.00n 0 1701.30n {vdd} 2051.00n {vdd} 2051.30n 0 2101.00n 0 2101.30n {vdd} 2451.00n {vdd} 2451.30n 0 2501.00n 0 2501.30n {vdd} 2851.00n {vdd} 2851.30n 0 2901.00n 0 2901.30n {vdd})
vcol1 col1 0 pwl(0 0 151.00n 0 151.30n {vdd} 451.00n {vdd} 451.30n 0 551.00n 0 551.30n {vdd} 851.00n {vdd} 851.30n 0 951.00n 0 951.30n {vdd} 1251.00n {vdd} 1251.30n 0 1351.00n 0 1351.30n {vdd} 1651.00n {vdd} 1651.30n 0 1751.00n 0 1751.30n {vdd} 2051.00n {vdd} 2051.30n 0 2151.00n 0 2151.30n {vdd} 2451.00n {vdd} 2451.30n 0 2551.00n 0 2551.30n {vdd} 2851.00n {vdd} 2851.30n 0 2951.00n 0 2951.30n {vdd})
vcol2 col2 0 pwl(0 0 201.00n 0 201.30n {vdd} 451.00n {vdd} 451.30n 0 601.00n 0 601.30n {vdd} 851.00n {vdd} 851.30n 0 1001.00n 0 1001.30n {vdd} 1251.00n {vdd} 1251.30n 0 1401.00n 0 1401.30n {vdd} 1651.00n {vdd} 1651.30n 0 1801.00n 0 1801.30n {vdd} 2051.00n {vdd} 2051.30n 0 2201.00n 0 2201.30n {vdd} 2451.00n {vdd} 2451.30n 0 2601.00n 0 2601.30n {vdd} 2851.00n {vdd} 2851.30n 0 3001.00n 0 3001.30n {vdd})
vcol3 col3 0 pwl(0 0 251.00n 0 251.30n {vdd} 451.00n {vdd} 451.30n 0 651.00n 0 651.30n {vdd} 851.00n {vdd} 851.30n 0 1051.00n 0 1051.30n {vdd} 1251.00n {vdd} 1251.30n 0 1451.00n 0 1451.30n {vdd} 1651.00n {vdd} 1651.30n 0 1851.00n 0 1851.30n {vdd} 2051.00n {vdd} 2051.30n 0 2251.00n 0 2251.30n {vdd} 2451.00n {vdd} 2451.30n 0 2651.00n 0 2651.30n {vdd} 2851.00n {vdd} 2851.30n 0 3051.00n 0 3051.30n {vdd})
vcol4 col4 0 pwl(0 0 301.00n 0 301.30n {vdd} 451.00n {vdd} 451.30n 0 701.00n 0 701.30n {vdd} 851.00n {vdd} 851.30n 0 1101.00n 0 1101.30n {vdd} 1251.00n {vdd} 1251.30n 0 1501.00n 0 1501.30n {vdd} 1651.00n {vdd} 1651.30n 0 1901.00n 0 1901.30n {vdd} 2051.00n {vdd} 2051.30n 0 2301.00n 0 2301.30n {vdd} 2451.00n {vdd} 2451.30n 0 2701.00n 0 2701.30n {vdd} 2851.00n {vdd} 2851.30n 0 3101.00n 0 3101.30n {vdd})
vcol5 col5 0 pwl(0 0 351.00n 0 351.30n {vdd} 451.00n {vdd} 451.30n 0 751.00n 0 751.30n {vdd} 851.00n {vdd} 851.30n 0 1151.00n 0 1151.30n {vdd} 1251.00n {vdd} 1251.30n 0 1551.00n 0 1551.30n {vdd} 1651.00n {vdd} 1651.30n 0 1951.00n 0 1951.30n {vdd} 2051.00n {vdd} 2051.30n 0 2351.00n 0 2351.30n {vdd} 2451.00n {vdd} 2451.30n 0 2751.00n 0 2751.30n {vdd} 2851.00n {vdd} 2851.30n 0 3151.00n 0 3151.30n {vdd})
vcol6 col6 0 pwl(0 0 401.00n 0 401.30n {vdd} 451.00n {vdd} 451.30n 0 801.00n 0 801.30n {vdd} 851.00n {vdd} 851.30n 0 1201.00n 0 1201.30n {vdd} 1251.00n {vdd} 1251.30n 0 1601.00n 0 1601.30n {vdd} 1651.00n {vdd} 1651.30n 0 2001.00n 0 2001.30n {vdd} 2051.00n {vdd} 2051.30n 0 2401.00n 0 2401.30n {vdd} 2451.00n {vdd} 2451.30n 0 2801.00n 0 2801.30n {vdd} 2851.00n {vdd} 2851.30n 0 3201.00n 0 3201.30n {vdd})
vcol7 col7 0 pwl(0 0)

* matrix
iref0 vdd vbc0 {iunit}
x0_0 vdd 0 row0 vdd col0 clk vlim vsc vbn0 vbc0 iout ioutb unit_cell
x0_1 vdd 0 row0 vdd col1 clk vlim vsc vbn0 vbc0 iout ioutb unit_cell
x0_2 vdd 0 row0 vdd col2 clk vlim vsc vbn0 vbc0 iout ioutb unit_cell
x0_3 vdd 0 row0 vdd col3 clk vlim vsc vbn0 vbc0 iout ioutb unit_cell
x0_4 vdd 0 0 0 0 0 vlim vsc vbn0 vbc0 iout ioutb bias_cell
x0_5 vdd 0 row0 vdd col4 clk vlim vsc vbn0 vbc0 iout ioutb unit_cell
x0_6 vdd 0 row0 vdd col5 clk vlim vsc vbn0 vbc0 iout ioutb unit_cell
x0_7 vdd 0 row0 vdd col6 clk vlim vsc vbn0 vbc0 iout ioutb unit_cell
x0_8 vdd 0 row0 vdd col7 clk vlim vsc vbn0 vbc0 iout ioutb unit_cell
iref1 vdd vbc1 {iunit}
x1_0 vdd 0 row1 row0 col0 clk vlim vsc vbn1 vbc1 iout ioutb unit_cell
x1_1 vdd 0 row1 row0 col1 clk vlim vsc vbn1 vbc1 iout ioutb unit_cell
x1_2 vdd 0 row1 row0 col2 clk vlim vsc vbn1 vbc1 iout ioutb unit_cell
x1_3 vdd 0 row1 row0 col3 clk vlim vsc vbn1 vbc1 iout ioutb unit_cell
x1_4 vdd 0 0 0 0 0 vlim vsc vbn1 vbc1 iout ioutb bias_cell
x1_5 vdd 0 row1 row0 col4 clk vlim vsc vbn1 vbc1 iout ioutb unit_cell
x1_6 vdd 0 row1 row0 col5 clk vlim vsc vbn1 vbc1 iout ioutb unit_cell
x1_7 vdd 0 row1 row0 col6 clk vlim vsc vbn1 vbc1 iout ioutb unit_cell
x1_8 vdd 0 row1 row0 col7 clk vlim vsc vbn1 vbc1 iout ioutb unit_cell
iref2 vdd vbc2 {iunit}
x2_0 vdd 0 row2 row1 col0 clk vlim vsc vbn2 vbc2 iout ioutb unit_cell
x2_1 vdd 0 row2 row1 col1 clk vlim vsc vbn2 vbc2 iout ioutb unit_cell
x2_2 vdd 0 row2 row1 col2 clk vlim vsc vbn2 vbc2 iout ioutb unit_cell
x2_3 vdd 0 row2 row1 col3 clk vlim vsc vbn2 vbc2 iout ioutb unit_cell
x2_4 vdd 0 0 0 0 0 vlim vsc vbn2 vbc2 iout ioutb bias_cell
x2_5 vdd 0 row2 row1 col4 clk vlim vsc vbn2 vbc2 iout ioutb unit_cell
x2_6 vdd 0 row2 row1 col5 clk vlim vsc vbn2 vbc2 iout ioutb unit_cell
x2_7 vdd 0 row2 row1 col6 clk vlim vsc vbn2 vbc2 iout ioutb unit_cell
x2_8 vdd 0 row2 row1 col7 clk vlim vsc vbn2 vbc2 iout ioutb unit_cell
iref3 vdd vbc3 {iunit}
x3_0 vdd 0 row3 row2 col0 clk vlim vsc vbn3 vbc3 iout ioutb unit_cell
x3_1 vdd 0 row3 row2 col1 clk vlim vsc vbn3 vbc3 iout ioutb unit_cell
x3_2 vdd 0 row3 row2 col2 clk vlim vsc vbn3 vbc3 iout ioutb unit_cell
x3_3 vdd 0 row3 row2 col3 clk vlim vsc vbn3 vbc3 iout ioutb unit_cell
x3_4 vdd 0 0 0 0 0 vlim vsc vbn3 vbc3 iout ioutb bias_cell
x3_5 vdd 0 row3 row2 col4 clk vlim vsc vbn3 vbc3 iout ioutb unit_cell
x3_6 vdd 0 row3 row2 col5 clk vlim vsc vbn3 vbc3 iout ioutb unit_cell
x3_7 vdd 0 row3 row2 col6 clk vlim vsc vbn3 vbc3 iout ioutb unit_cell
x3_8 vdd 0 row3 row2 col7 clk vlim vsc vbn3 vbc3 iout ioutb unit_cell
iref4 vdd vbc4 {iunit}
x4_0 vdd 0 row4 row3 col0 clk vlim vsc vbn4 vbc4 iout ioutb unit_cell
x4_1 vdd 0 row4 row3 col1 clk vlim vsc vbn4 vbc4 iout ioutb unit_cell
x4_2 vdd 0 row4 row3 col2 clk vlim vsc vbn4 vbc4 iout ioutb unit_cell
x4_3 vdd 0 row4 row3 col3 clk vlim vsc vbn4 vbc4 iout ioutb unit_cell
x4_4 vdd 0 0 0 0 0 vlim vsc vbn4 vbc4 iout ioutb bias_cell
x4_5 vdd 0 row4 row3 col4 clk vlim vsc vbn4 vbc4 iout ioutb unit_cell
x4_6 vdd 0 row4 row3 col5 clk vlim vsc vbn4 vbc4 iout ioutb unit_cell
x4_7 vdd 0 row4 row3 col6 clk vlim vsc vbn4 vbc4 iout ioutb unit_cell
x4_8 vdd 0 row4 row3 col7 clk vlim vsc vbn4 vbc4 iout ioutb unit_cell
iref5 vdd vbc5 {iunit}
x5_0 vdd 0 row5 row4 col0 clk vlim vsc vbn5 vbc5 iout ioutb unit_cell
x5_1 vdd 0 row5 row4 col1 clk vlim vsc vbn5 vbc5 iout ioutb unit_cell
x5_2 vdd 0 row5 row4 col2 clk vlim vsc vbn5 vbc5 iout ioutb unit_cell
x5_3 vdd 0 row5 row4 col3 clk vlim vsc vbn5 vbc5 iout ioutb unit_cell
x5_4 vdd 0 0 0 0 0 vlim vsc vbn5 vbc5 iout ioutb bias_cell
x5_5 vdd 0 row5 row4 col4 clk vlim vsc vbn5 vbc5 iout ioutb unit_cell
x5_6 vdd 0 row5 row4 col5 clk vlim vsc vbn5 vbc5 iout ioutb unit_cell
x5_7 vdd 0 row5 row4 col6 clk vlim vsc vbn5 vbc5 iout ioutb unit_cell
x5_8 vdd 0 row5 row4 col7 clk vlim vsc vbn5 vbc5 iout ioutb unit_cell
iref6 vdd vbc6 {iunit}
x6_0 vdd 0 row6 row5 col0 clk vlim vsc vbn6 vbc6 iout ioutb unit_cell
x6_1 vdd 0 row6 row5 col1 clk vlim vsc vbn6 vbc6 iout ioutb unit_cell
x6_2 vdd 0 row6 row5 col2 clk vlim vsc vbn6 vbc6 iout ioutb unit_cell
x6_3 vdd 0 row6 row5 col3 clk vlim vsc vbn6 vbc6 iout ioutb unit_cell
x6_4 vdd 0 0 0 0 0 vlim vsc vbn6 vbc6 iout ioutb bias_cell
x6_5 vdd 0 row6 row5 col4 clk vlim vsc vbn6 vbc6 iout ioutb unit_cell
x6_6 vdd 0 row6 row5 col5 clk vlim vsc vbn6 vbc6 iout ioutb unit_cell
x6_7 vdd 0 row6 row5 col6 clk vlim vsc vbn6 vbc6 iout ioutb unit_cell
x6_8 vdd 0 row6 row5 col7 clk vlim vsc vbn6 vbc6 iout ioutb unit_cell
iref7 vdd vbc7 {iunit}
x7_0 vdd 0 row7 row6 col0 clk vlim vsc vbn7 vbc7 iout ioutb unit_cell
x7_1 vdd 0 row7 row6 col1 clk vlim vsc vbn7 vbc7 iout ioutb unit_cell
x7_2 vdd 0 row7 row6 col2 clk vlim vsc vbn7 vbc7 iout ioutb unit_cell
x7_3 vdd 0 row7 row6 col3 clk vlim vsc vbn7 vbc7 iout ioutb unit_cell
x7_4 vdd 0 0 0 0 0 vlim vsc vbn7 vbc7 iout ioutb bias_cell
x7_5 vdd 0 row7 row6 col4 clk vlim vsc vbn7 vbc7 iout ioutb unit_cell
x7_6 vdd 0 row7 row6 col5 clk vlim vsc vbn7 vbc7 iout ioutb unit_cell
x7_7 vdd 0 row7 row6 col6 clk vlim vsc vbn7 vbc7 iout ioutb unit_cell
x7_8 vdd 0 row7 row6 col7 clk vlim vsc 0 vbc7 iout ioutb unit_cell

.save i(vout) i(voutb)
.options klu
.tran 1n 3300n

.control
run
meas tran top avg i(vout) from=3295n to=3300n
meas tran bottom avg i(vout) from=95n to=100n
let probe_full_scale_ma = (bottom-top)*1e3
print probe_full_scale_ma
rusage totaltime
.endc
.end
