* Three dp_and2 bits between two dp_tapend slices, written by slices/views.py.
.include dp_tapend.spice
.include dp_and2.spice

.subckt dp_and2_x3 A0 B0 Y0 A1 B1 Y1 A2 B2 Y2 CLK VDD VSS
XLEFT CLK VDD VSS dp_tapend
XBIT0 A0 B0 CLK Y0 VDD VSS dp_and2
XBIT1 A1 B1 CLK Y1 VDD VSS dp_and2
XBIT2 A2 B2 CLK Y2 VDD VSS dp_and2
XRIGHT CLK VDD VSS dp_tapend
.ends
