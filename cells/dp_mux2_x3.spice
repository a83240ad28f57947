* Three dp_mux2 bits between two dp_tapend slices, written by slices/views.py.
.include dp_tapend.spice
.include dp_mux2.spice

.subckt dp_mux2_x3 D0_0 D1_0 S0 SN0 Y0 D0_1 D1_1 S1 SN1 Y1 D0_2 D1_2 S2 SN2 Y2 CLK VDD VSS
XLEFT CLK VDD VSS dp_tapend
XBIT0 D0_0 D1_0 S0 SN0 CLK Y0 VDD VSS dp_mux2
XBIT1 D0_1 D1_1 S1 SN1 CLK Y1 VDD VSS dp_mux2
XBIT2 D0_2 D1_2 S2 SN2 CLK Y2 VDD VSS dp_mux2
XRIGHT CLK VDD VSS dp_tapend
.ends
