* Fourteen bits of dp_and2, dp_or4 and dp_mux2 in one row with six dp_tapend slices, written by slices/views.py.
.include dp_tapend.spice
.include dp_and2.spice
.include dp_or4.spice
.include dp_mux2.spice

.subckt dp_pairs A0 B0 Y0 A1 B1 Y1 A2 B2 C2 D2 Y2 A3 B3 C3 D3 Y3 A4 B4 C4 D4 Y4 D0_5 D1_5 S5 SN5 Y5
+ D0_6 D1_6 S6 SN6 Y6 D0_7 D1_7 S7 SN7 Y7 A8 B8 Y8 A9 B9 Y9 D0_10 D1_10 S10 SN10 Y10 A11 B11 C11 D11
+ Y11 A12 B12 C12 D12 Y12 A13 B13 Y13 CLK VDD VSS
XLEFT CLK VDD VSS dp_tapend
XBIT0 A0 B0 CLK Y0 VDD VSS dp_and2
XBIT1 A1 B1 CLK Y1 VDD VSS dp_and2
XBIT2 A2 B2 C2 D2 CLK Y2 VDD VSS dp_or4
XTAP1 CLK VDD VSS dp_tapend
XBIT3 A3 B3 C3 D3 CLK Y3 VDD VSS dp_or4
XBIT4 A4 B4 C4 D4 CLK Y4 VDD VSS dp_or4
XBIT5 D0_5 D1_5 S5 SN5 CLK Y5 VDD VSS dp_mux2
XTAP2 CLK VDD VSS dp_tapend
XBIT6 D0_6 D1_6 S6 SN6 CLK Y6 VDD VSS dp_mux2
XBIT7 D0_7 D1_7 S7 SN7 CLK Y7 VDD VSS dp_mux2
XBIT8 A8 B8 CLK Y8 VDD VSS dp_and2
XTAP3 CLK VDD VSS dp_tapend
XBIT9 A9 B9 CLK Y9 VDD VSS dp_and2
XBIT10 D0_10 D1_10 S10 SN10 CLK Y10 VDD VSS dp_mux2
XBIT11 A11 B11 C11 D11 CLK Y11 VDD VSS dp_or4
XTAP4 CLK VDD VSS dp_tapend
XBIT12 A12 B12 C12 D12 CLK Y12 VDD VSS dp_or4
XBIT13 A13 B13 CLK Y13 VDD VSS dp_and2
XRIGHT CLK VDD VSS dp_tapend
.ends
