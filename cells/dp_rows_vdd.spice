.include dp_tapend.spice
.include dp_and2.spice

.subckt dp_rows_vdd A0 B0 Y0 A1 B1 Y1 A2 B2 Y2 A3 B3 Y3 A4 B4 Y4 A5 B5 Y5 CLK VDD VSS
XLEFT0 CLK VDD VSS dp_tapend
XBIT0 A0 B0 CLK Y0 VDD VSS dp_and2
XBIT1 A1 B1 CLK Y1 VDD VSS dp_and2
XBIT2 A2 B2 CLK Y2 VDD VSS dp_and2
XRIGHT0 CLK VDD VSS dp_tapend
XLEFT1 CLK VDD VSS dp_tapend
XBIT3 A3 B3 CLK Y3 VDD VSS dp_and2
XBIT4 A4 B4 CLK Y4 VDD VSS dp_and2
XBIT5 A5 B5 CLK Y5 VDD VSS dp_and2
XRIGHT1 CLK VDD VSS dp_tapend
.ends
