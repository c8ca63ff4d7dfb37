* cell_nand2: two-input NAND of the own logic cells

.subckt cell_nand2 VDD VSS A B Y
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xna x A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xnb Y B x VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends
