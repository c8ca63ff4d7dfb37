* ota: fully differential two-stage OTA of the tia, with its common-mode loop, bias and input sources
* written by bigsteer cells from the sizes file and netlist/ota.template

* CMS is the mid-point of the sense resistors in tia_fb; the OTA only reads it. The first stage's
* loads come in two halves: one on the common-mode loop's line cmg, one on the mid-point lg of the
* stage's own outputs, which keeps that stage's common-mode output low in impedance so that the
* tail's output conductance cannot close a positive loop through the input common mode.

.subckt ota VDD VSS INP INN OUTP OUTN VOCM CMS

* bias: a resistor into an nmos diode
xrb VDD nb VSS sky130_fd_pr__res_high_po_0p35 l=42.51
xmb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.95 l=2

* first stage
xmt tail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=134.25 l=2
xm1p xn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=36.25 l=0.5
xm1n xp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=36.25 l=0.5
xmlp xn cmg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=37.7 l=1
xmln xp cmg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=37.7 l=1
xmmp xn lg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.4 l=0.35
xmmn xp lg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.4 l=0.35
xrcp xn lg VSS sky130_fd_pr__res_high_po_0p35 l=49.29
xrcn xp lg VSS sky130_fd_pr__res_high_po_0p35 l=49.29

* common-mode amplifier onto the loads' line
xmct ctail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100.7 l=2
xmc1 cmg CMS ctail VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=1
xmc2 cmd VOCM ctail VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=1
xmcd cmg cmg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=37.7 l=1
xmce cmd cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=37.7 l=1

* output stage: OUTN is driven from xn
xmdp OUTP xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=333 l=0.35
xmdn OUTN xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=333 l=0.35
xmsp OUTP nbs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=124.95 l=0.5
xmsn OUTN nbs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=124.95 l=0.5
xccp xp zp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xccn xn zn sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrzp zp OUTP VSS sky130_fd_pr__res_high_po_5p73 l=2.39
xrzn zn OUTN VSS sky130_fd_pr__res_high_po_5p73 l=2.39

* start-up: while the outputs sit near VSS, st rises and pulls the first stage's outputs down
xmsu st pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.25
xmsd st CMS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
xmkp xp st VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
xmkn xn st VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5

* copies of the bias: the sinks' diode and the input sources of I_FS/2
xmpb pb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.95 l=2
xmpd pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.7 l=1
xmps nbs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.7 l=1
xmbs nbs nbs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.15 l=0.5
xmip INP pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=211.05 l=1
xmin INN pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=211.05 l=1
.ends
