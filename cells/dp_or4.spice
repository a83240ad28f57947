.subckt dp_or4 A B C D CLK Y VDD VSS
* PRECHARGE AND KEEPER
XMPP X CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPK X Y VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
* PULL-DOWN NETWORK
XMNA X A F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB X B F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC X C F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND X D F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNF F CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* HIGH-SKEW OUTPUT INVERTER
XMPI Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNI Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
