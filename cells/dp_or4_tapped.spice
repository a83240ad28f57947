* One dp_or4 between two dp_tapend slices, written by slices/views.py.
.include dp_tapend.spice
.include dp_or4.spice

.subckt dp_or4_tapped A B C D CLK Y VDD VSS
XLEFT CLK VDD VSS dp_tapend
XBIT A B C D CLK Y VDD VSS dp_or4
XRIGHT CLK VDD VSS dp_tapend
.ends
