* Three dp_or4 bits between two dp_tapend slices, written by slices/views.py.
.include dp_tapend.spice
.include dp_or4.spice

.subckt dp_or4_x3 A0 B0 C0 D0 Y0 A1 B1 C1 D1 Y1 A2 B2 C2 D2 Y2 CLK VDD VSS
XLEFT CLK VDD VSS dp_tapend
XBIT0 A0 B0 C0 D0 CLK Y0 VDD VSS dp_or4
XBIT1 A1 B1 C1 D1 CLK Y1 VDD VSS dp_or4
XBIT2 A2 B2 C2 D2 CLK Y2 VDD VSS dp_or4
XRIGHT CLK VDD VSS dp_tapend
.ends
