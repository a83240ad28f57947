* One dp_and2 between two dp_tapend slices, written by slices/views.py.
.include dp_tapend.spice
.include dp_and2.spice

.subckt dp_and2_tapped A B CLK Y VDD VSS
XLEFT CLK VDD VSS dp_tapend
XBIT A B CLK Y VDD VSS dp_and2
XRIGHT CLK VDD VSS dp_tapend
.ends
