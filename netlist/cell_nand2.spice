* cell_nand2: two-input NAND of the own logic cells
* xnc holds the stack node x: when A and B fall together both pull-downs turn off and the
* falling gates pull x below VSS; its gate capacitance keeps the upper device within the
* kit's 1.95 V once Y rises. xpc is a second pull-up finger for A, in the slot above it.

.subckt cell_nand2 VDD VSS A B Y
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpc Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xna x A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xnb Y B x VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xnc VSS x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends
