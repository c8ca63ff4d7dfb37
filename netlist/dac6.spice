* dac6: the current matrix, its two registered decoders and the reference
* written by bigsteer netlist from design/order.toml

.subckt dac6 VDD VSS D0 D1 D2 D3 D4 D5 CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF IOUT IOUTB
xrows VDD VSS CLK D3 D4 D5 R0 R1 R2 R3 R4 R5 R6 therm3
xcolumns VDD VSS CLK D0 D1 D2 C0 C1 C2 C3 C4 C5 C6 therm3
xref VDD VSS VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 VBC0 VBC1 VBC2 VBC3 VBC4 VBC5 VBC6 VBC7 VSC VLIM reference
xmatrix VDD VSS R0 R1 R2 R3 R4 R5 R6 C0 C1 C2 C3 C4 C5 C6 CLK VLIM VSC VBC0 VBC1 VBC2 VBC3 VBC4 VBC5 VBC6 VBC7 IOUT IOUTB matrix
.ends
