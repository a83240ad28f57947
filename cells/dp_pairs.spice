* Eleven bits of dp_and2, dp_or4 and dp_mux2 in one row with three dp_tapend slices, written by slices/views.py.
.include dp_tapend.spice
.include dp_and2.spice
.include dp_or4.spice
.include dp_mux2.spice

.subckt dp_pairs A0 B0 Y0 A1 B1 Y1 A2 B2 C2 D2 Y2 A3 B3 C3 D3 Y3 D0_4 D1_4 S4 SN4 Y4 D0_5 D1_5 S5
+ SN5 Y5 D0_6 D1_6 S6 SN6 Y6 A7 B7 Y7 D0_8 D1_8 S8 SN8 Y8 A9 B9 C9 D9 Y9 A10 B10 Y10 CLK VDD VSS
XLEFT CLK VDD VSS dp_tapend
XBIT0 A0 B0 CLK Y0 VDD VSS dp_and2
XBIT1 A1 B1 CLK Y1 VDD VSS dp_and2
XBIT2 A2 B2 C2 D2 CLK Y2 VDD VSS dp_or4
XBIT3 A3 B3 C3 D3 CLK Y3 VDD VSS dp_or4
XBIT4 D0_4 D1_4 S4 SN4 CLK Y4 VDD VSS dp_mux2
XBIT5 D0_5 D1_5 S5 SN5 CLK Y5 VDD VSS dp_mux2
XTAP1 CLK VDD VSS dp_tapend
XBIT6 D0_6 D1_6 S6 SN6 CLK Y6 VDD VSS dp_mux2
XBIT7 A7 B7 CLK Y7 VDD VSS dp_and2
XBIT8 D0_8 D1_8 S8 SN8 CLK Y8 VDD VSS dp_mux2
XBIT9 A9 B9 C9 D9 CLK Y9 VDD VSS dp_or4
XBIT10 A10 B10 CLK Y10 VDD VSS dp_and2
XRIGHT CLK VDD VSS dp_tapend
.ends
