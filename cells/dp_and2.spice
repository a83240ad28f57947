.subckt dp_and2 A B CLK Y VDD VSS
* PRECHARGE AND KEEPER
XMPP X CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK X Y VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
* PULL-DOWN STACK
XMNA X A N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNF N2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* HIGH-SKEW OUTPUT INVERTER
XMPI Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNI Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
