* Six bits of dp_and2, dp_or4 and dp_mux2 in two rows flipped about a shared VSS rail, written by slices/views.py.
.include dp_tapend.spice
.include dp_and2.spice
.include dp_or4.spice
.include dp_mux2.spice

.subckt dp_rows_vss A0 B0 Y0 A1 B1 C1 D1 Y1 D0_2 D1_2 S2 SN2 Y2 A3 B3 Y3 A4 B4 C4 D4 Y4 D0_5 D1_5 S5
+ SN5 Y5 CLK VDD VSS
XLEFT0 CLK VDD VSS dp_tapend
XBIT0 A0 B0 CLK Y0 VDD VSS dp_and2
XBIT1 A1 B1 C1 D1 CLK Y1 VDD VSS dp_or4
XBIT2 D0_2 D1_2 S2 SN2 CLK Y2 VDD VSS dp_mux2
XRIGHT0 CLK VDD VSS dp_tapend
XLEFT1 CLK VDD VSS dp_tapend
XBIT3 A3 B3 CLK Y3 VDD VSS dp_and2
XBIT4 A4 B4 C4 D4 CLK Y4 VDD VSS dp_or4
XBIT5 D0_5 D1_5 S5 SN5 CLK Y5 VDD VSS dp_mux2
XRIGHT1 CLK VDD VSS dp_tapend
.ends
