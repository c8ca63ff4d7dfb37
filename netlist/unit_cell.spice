* unit_cell: one 20 uA current-steering cell of the dac6 matrix
* written by bigsteer cells from the sizes file and netlist/unit_cell.template

.subckt unit_cell VDD VSS ROW ROWP COL CLK VLIM VSC VBN VBC IOUT IOUTB

* selector, onb = not (ROW or ROWP and COL)
xsp1 sp ROW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsp2 onb ROWP sp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsp3 onb COL sp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsn1 onb ROW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xsn2 onb ROWP sn VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xsn3 sn COL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35

* local clock inverter
xkp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xkn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35

* latch, transparent while CLK is low, so the switches move on the falling edge
xtin offl clkb onb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xtip offl CLK onb VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xlip on offl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xlin on offl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xfip fb on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xfin fb on VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xtfn offl CLK fb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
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

* steering switches and their native cascodes
xwp dp gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xwn dn gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xcp IOUT VSC dp VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5
xcn IOUTB VSC dn VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5

* wide-swing cascode source
xmc tail VBC src VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xms src VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2

* dummy of the bias cell's resistor
xrd VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=11.1

.ends
