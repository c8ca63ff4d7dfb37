* bias_cell: the unit cell with selector, latch, driver and switches tied off, and its
* written by bigsteer cells from the sizes file and netlist/bias_cell.template
* source and cascode wired as a self-biased wide-swing cascode (VBC - resistor - VBN)

.subckt bias_cell VDD VSS ROW ROWP COL CLK VLIM VSC VBN VBC IOUT IOUTB

* selector, inputs tied low, onb = not (ROW or ROWP and COL)
xsp1 sp VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsp2 onb VSS sp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsp3 onb VSS sp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsn1 onb VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xsn2 onb VSS sn VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xsn3 sn VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35

* local clock inverter, input tied low
xkp clkb VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xkn clkb VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35

* latch, held transparent
xtin offl clkb onb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xtip offl VSS onb VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xlip on offl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xlin on offl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xfip fb on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xfin fb on VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xtfn offl VSS fb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xtfp offl clkb fb VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35

* level-limited driver
* the pull-ups follow offl and on, one gate ahead of the pull-downs on on and fb, so each
* switch gate rises before the other falls and both switches conduct through the crossing
xdup pp offl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xdun pn on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xdpp pp pn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xdpn pn pp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xdlp pp VLIM gp VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xdln pn VLIM gn VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
* each pull-down is a short switch on fb or on under a long limiter whose gate is on VSC, so
* the switch's gate edge reaches only the node between them, not a switch gate held high
xdbp gp VSC mp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5
xdnp mp fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xdbn gn VSC mn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5
xdnn mn on VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* steering switches off, their sources on the cascode drain
xwp dp VSS VBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xwn dn VSS VBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xcp IOUT VSC dp VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5
xcn IOUTB VSC dn VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5

* self-biased wide-swing cascode
xmc VBN VBC src VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xms src VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2

* bias resistor, the reference current enters at VBC
xrb VBC VBN VSS sky130_fd_pr__res_high_po_0p35 l=11.1

.ends
