* matrix: 8 rows of 9 cells, the bias cell in the middle of each row
* written by bigsteer netlist from design/order.toml

.subckt matrix VDD VSS R0 R1 R2 R3 R4 R5 R6 C0 C1 C2 C3 C4 C5 C6 CLK VLIM VSC VBC0 VBC1 VBC2 VBC3 VBC4 VBC5 VBC6 VBC7 IOUT IOUTB

* row line R0, physical row 3
xb0 VDD VSS R0 VDD VSS CLK VLIM VSC vbn0 VBC0 IOUT IOUTB bias_cell
xu0_0 VDD VSS R0 VDD C0 CLK VLIM VSC vbn0 VBC0 IOUT IOUTB unit_cell
xu0_1 VDD VSS R0 VDD C1 CLK VLIM VSC vbn0 VBC0 IOUT IOUTB unit_cell
xu0_2 VDD VSS R0 VDD C2 CLK VLIM VSC vbn0 VBC0 IOUT IOUTB unit_cell
xu0_3 VDD VSS R0 VDD C3 CLK VLIM VSC vbn0 VBC0 IOUT IOUTB unit_cell
xu0_4 VDD VSS R0 VDD C4 CLK VLIM VSC vbn0 VBC0 IOUT IOUTB unit_cell
xu0_5 VDD VSS R0 VDD C5 CLK VLIM VSC vbn0 VBC0 IOUT IOUTB unit_cell
xu0_6 VDD VSS R0 VDD C6 CLK VLIM VSC vbn0 VBC0 IOUT IOUTB unit_cell
xu0_7 VDD VSS R0 VDD VSS CLK VLIM VSC vbn0 VBC0 IOUT IOUTB unit_cell

* row line R1, physical row 4
xb1 VDD VSS R1 R0 VSS CLK VLIM VSC vbn1 VBC1 IOUT IOUTB bias_cell
xu1_0 VDD VSS R1 R0 C0 CLK VLIM VSC vbn1 VBC1 IOUT IOUTB unit_cell
xu1_1 VDD VSS R1 R0 C1 CLK VLIM VSC vbn1 VBC1 IOUT IOUTB unit_cell
xu1_2 VDD VSS R1 R0 C2 CLK VLIM VSC vbn1 VBC1 IOUT IOUTB unit_cell
xu1_3 VDD VSS R1 R0 C3 CLK VLIM VSC vbn1 VBC1 IOUT IOUTB unit_cell
xu1_4 VDD VSS R1 R0 C4 CLK VLIM VSC vbn1 VBC1 IOUT IOUTB unit_cell
xu1_5 VDD VSS R1 R0 C5 CLK VLIM VSC vbn1 VBC1 IOUT IOUTB unit_cell
xu1_6 VDD VSS R1 R0 C6 CLK VLIM VSC vbn1 VBC1 IOUT IOUTB unit_cell
xu1_7 VDD VSS R1 R0 VSS CLK VLIM VSC vbn1 VBC1 IOUT IOUTB unit_cell

* row line R2, physical row 2
xb2 VDD VSS R2 R1 VSS CLK VLIM VSC vbn2 VBC2 IOUT IOUTB bias_cell
xu2_0 VDD VSS R2 R1 C0 CLK VLIM VSC vbn2 VBC2 IOUT IOUTB unit_cell
xu2_1 VDD VSS R2 R1 C1 CLK VLIM VSC vbn2 VBC2 IOUT IOUTB unit_cell
xu2_2 VDD VSS R2 R1 C2 CLK VLIM VSC vbn2 VBC2 IOUT IOUTB unit_cell
xu2_3 VDD VSS R2 R1 C3 CLK VLIM VSC vbn2 VBC2 IOUT IOUTB unit_cell
xu2_4 VDD VSS R2 R1 C4 CLK VLIM VSC vbn2 VBC2 IOUT IOUTB unit_cell
xu2_5 VDD VSS R2 R1 C5 CLK VLIM VSC vbn2 VBC2 IOUT IOUTB unit_cell
xu2_6 VDD VSS R2 R1 C6 CLK VLIM VSC vbn2 VBC2 IOUT IOUTB unit_cell
xu2_7 VDD VSS R2 R1 VSS CLK VLIM VSC vbn2 VBC2 IOUT IOUTB unit_cell

* row line R3, physical row 5
xb3 VDD VSS R3 R2 VSS CLK VLIM VSC vbn3 VBC3 IOUT IOUTB bias_cell
xu3_0 VDD VSS R3 R2 C0 CLK VLIM VSC vbn3 VBC3 IOUT IOUTB unit_cell
xu3_1 VDD VSS R3 R2 C1 CLK VLIM VSC vbn3 VBC3 IOUT IOUTB unit_cell
xu3_2 VDD VSS R3 R2 C2 CLK VLIM VSC vbn3 VBC3 IOUT IOUTB unit_cell
xu3_3 VDD VSS R3 R2 C3 CLK VLIM VSC vbn3 VBC3 IOUT IOUTB unit_cell
xu3_4 VDD VSS R3 R2 C4 CLK VLIM VSC vbn3 VBC3 IOUT IOUTB unit_cell
xu3_5 VDD VSS R3 R2 C5 CLK VLIM VSC vbn3 VBC3 IOUT IOUTB unit_cell
xu3_6 VDD VSS R3 R2 C6 CLK VLIM VSC vbn3 VBC3 IOUT IOUTB unit_cell
xu3_7 VDD VSS R3 R2 VSS CLK VLIM VSC vbn3 VBC3 IOUT IOUTB unit_cell

* row line R4, physical row 1
xb4 VDD VSS R4 R3 VSS CLK VLIM VSC vbn4 VBC4 IOUT IOUTB bias_cell
xu4_0 VDD VSS R4 R3 C0 CLK VLIM VSC vbn4 VBC4 IOUT IOUTB unit_cell
xu4_1 VDD VSS R4 R3 C1 CLK VLIM VSC vbn4 VBC4 IOUT IOUTB unit_cell
xu4_2 VDD VSS R4 R3 C2 CLK VLIM VSC vbn4 VBC4 IOUT IOUTB unit_cell
xu4_3 VDD VSS R4 R3 C3 CLK VLIM VSC vbn4 VBC4 IOUT IOUTB unit_cell
xu4_4 VDD VSS R4 R3 C4 CLK VLIM VSC vbn4 VBC4 IOUT IOUTB unit_cell
xu4_5 VDD VSS R4 R3 C5 CLK VLIM VSC vbn4 VBC4 IOUT IOUTB unit_cell
xu4_6 VDD VSS R4 R3 C6 CLK VLIM VSC vbn4 VBC4 IOUT IOUTB unit_cell
xu4_7 VDD VSS R4 R3 VSS CLK VLIM VSC vbn4 VBC4 IOUT IOUTB unit_cell

* row line R5, physical row 6
xb5 VDD VSS R5 R4 VSS CLK VLIM VSC vbn5 VBC5 IOUT IOUTB bias_cell
xu5_0 VDD VSS R5 R4 C0 CLK VLIM VSC vbn5 VBC5 IOUT IOUTB unit_cell
xu5_1 VDD VSS R5 R4 C1 CLK VLIM VSC vbn5 VBC5 IOUT IOUTB unit_cell
xu5_2 VDD VSS R5 R4 C2 CLK VLIM VSC vbn5 VBC5 IOUT IOUTB unit_cell
xu5_3 VDD VSS R5 R4 C3 CLK VLIM VSC vbn5 VBC5 IOUT IOUTB unit_cell
xu5_4 VDD VSS R5 R4 C4 CLK VLIM VSC vbn5 VBC5 IOUT IOUTB unit_cell
xu5_5 VDD VSS R5 R4 C5 CLK VLIM VSC vbn5 VBC5 IOUT IOUTB unit_cell
xu5_6 VDD VSS R5 R4 C6 CLK VLIM VSC vbn5 VBC5 IOUT IOUTB unit_cell
xu5_7 VDD VSS R5 R4 VSS CLK VLIM VSC vbn5 VBC5 IOUT IOUTB unit_cell

* row line R6, physical row 0
xb6 VDD VSS R6 R5 VSS CLK VLIM VSC vbn6 VBC6 IOUT IOUTB bias_cell
xu6_0 VDD VSS R6 R5 C0 CLK VLIM VSC vbn6 VBC6 IOUT IOUTB unit_cell
xu6_1 VDD VSS R6 R5 C1 CLK VLIM VSC vbn6 VBC6 IOUT IOUTB unit_cell
xu6_2 VDD VSS R6 R5 C2 CLK VLIM VSC vbn6 VBC6 IOUT IOUTB unit_cell
xu6_3 VDD VSS R6 R5 C3 CLK VLIM VSC vbn6 VBC6 IOUT IOUTB unit_cell
xu6_4 VDD VSS R6 R5 C4 CLK VLIM VSC vbn6 VBC6 IOUT IOUTB unit_cell
xu6_5 VDD VSS R6 R5 C5 CLK VLIM VSC vbn6 VBC6 IOUT IOUTB unit_cell
xu6_6 VDD VSS R6 R5 C6 CLK VLIM VSC vbn6 VBC6 IOUT IOUTB unit_cell
xu6_7 VDD VSS R6 R5 VSS CLK VLIM VSC vbn6 VBC6 IOUT IOUTB unit_cell

* row line R7, physical row 7
xb7 VDD VSS VSS R6 VSS CLK VLIM VSC vbn7 VBC7 IOUT IOUTB bias_cell
xu7_0 VDD VSS VSS R6 C0 CLK VLIM VSC vbn7 VBC7 IOUT IOUTB unit_cell
xu7_1 VDD VSS VSS R6 C1 CLK VLIM VSC vbn7 VBC7 IOUT IOUTB unit_cell
xu7_2 VDD VSS VSS R6 C2 CLK VLIM VSC vbn7 VBC7 IOUT IOUTB unit_cell
xu7_3 VDD VSS VSS R6 C3 CLK VLIM VSC vbn7 VBC7 IOUT IOUTB unit_cell
xu7_4 VDD VSS VSS R6 C4 CLK VLIM VSC vbn7 VBC7 IOUT IOUTB unit_cell
xu7_5 VDD VSS VSS R6 C5 CLK VLIM VSC vbn7 VBC7 IOUT IOUTB unit_cell
xu7_6 VDD VSS VSS R6 C6 CLK VLIM VSC vbn7 VBC7 IOUT IOUTB unit_cell
xu7_7 VDD VSS VSS R6 VSS CLK VLIM VSC vbn7 VBC7 IOUT IOUTB dummy_cell
.ends
