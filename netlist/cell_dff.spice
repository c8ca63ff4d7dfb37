* cell_dff: rising-edge D flip-flop of the own logic cells, clocked-inverter master and slave

.subckt cell_dff VDD VSS CLK D Q

* clock buffers
xpc1 clkn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xnc1 clkn CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xpc2 clkp clkn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xnc2 clkp clkn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35

* master, transparent while CLK is low
xpm1 xm D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpm2 mb clkp xm VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xnm1 ym D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xnm2 mb clkn ym VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xpk1 mb clkn xk VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpk2 xk m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xnk1 mb clkp yk VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xnk2 yk m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xpi1 m mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xni1 m mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35

* slave, transparent while CLK is high
xpi2 sb s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xni2 sb s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xps1 xs mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xps2 s clkn xs VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xns1 ys mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xns2 s clkp ys VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xpt1 s clkp xt VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpt2 xt sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xnt1 s clkn yt VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xnt2 yt sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35

* output, two fingers for the matrix line
xpq1 Q sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xnq1 Q sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xpq2 Q sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xnq2 Q sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends
