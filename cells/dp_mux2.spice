.subckt dp_mux2 D0 D1 S SN CLK Y VDD VSS
* PRECHARGE AND KEEPER
XMPP X CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK X Y VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
* PULL-DOWN NETWORK
* The data devices, which switch late, sit next to X. The select devices are
* on before evaluate and are wider, which adds no capacitance to X.
XMND1 X D1 N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS N1 S F VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMND0 X D0 N0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNSN N0 SN F VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNF F CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* HIGH-SKEW OUTPUT INVERTER
XMPI Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNI Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
