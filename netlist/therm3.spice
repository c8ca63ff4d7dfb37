* therm3: 3-bit binary to 7-line thermometer, T(k) = (code >= k), registered on the rising CLK edge

.subckt therm3 VDD VSS CLK B0 B1 B2 T1 T2 T3 T4 T5 T6 T7

* shared terms
xinv2 VDD VSS B2 b2n cell_inv
xinv1 VDD VSS B1 b1n cell_inv
xnor10 VDD VSS B1 B0 n10 cell_nor2
xnand10 VDD VSS B1 B0 a10 cell_nand2

* T1 = B2 + B1 + B0, T2 = B2 + B1, T3 = B2 + B1 B0
xg1 VDD VSS b2n n10 d1 cell_nand2
xf1 VDD VSS CLK d1 T1 cell_dff
xg2 VDD VSS b2n b1n d2 cell_nand2
xf2 VDD VSS CLK d2 T2 cell_dff
xg3 VDD VSS b2n a10 d3 cell_nand2
xf3 VDD VSS CLK d3 T3 cell_dff

* T4 = B2
xf4 VDD VSS CLK B2 T4 cell_dff

* T5 = B2 (B1 + B0), T6 = B2 B1, T7 = B2 B1 B0
xg5 VDD VSS b2n n10 d5 cell_nor2
xf5 VDD VSS CLK d5 T5 cell_dff
xg6 VDD VSS b2n b1n d6 cell_nor2
xf6 VDD VSS CLK d6 T6 cell_dff
xg7 VDD VSS b2n a10 d7 cell_nor2
xf7 VDD VSS CLK d7 T7 cell_dff
.ends
