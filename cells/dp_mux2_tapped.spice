* One dp_mux2 between two dp_tapend slices, written by slices/views.py.
.include dp_tapend.spice
.include dp_mux2.spice

.subckt dp_mux2_tapped D0 D1 S SN CLK Y VDD VSS
XLEFT CLK VDD VSS dp_tapend
XBIT D0 D1 S SN CLK Y VDD VSS dp_mux2
XRIGHT CLK VDD VSS dp_tapend
.ends
