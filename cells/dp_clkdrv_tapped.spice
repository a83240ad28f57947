* One dp_clkdrv beside one dp_tapend, written by slices/views.py.
.include dp_tapend.spice
.include dp_clkdrv.spice

.subckt dp_clkdrv_tapped CK CLK VDD VSS
XDRIVER CK CLK VDD VSS dp_clkdrv
XRIGHT CLK VDD VSS dp_tapend
.ends
