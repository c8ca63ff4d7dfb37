* cell_nor2: two-input NOR of the own logic cells

.subckt cell_nor2 VDD VSS A B Y
xpa x A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpb Y B x VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends
