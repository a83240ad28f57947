* The taps are wires to VDD and VSS, and CLK only passes through.
.subckt dp_tapend CLK VDD VSS
.ends
