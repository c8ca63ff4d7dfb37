* cell_inv: inverter of the own logic cells

.subckt cell_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends
