.subckt dp_clkdrv CK CLK VDD VSS
* FIRST STAGE
XMN1 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=2
XMP1 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=2
* ROW DRIVER
XMN2 CLK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=10
XMP2 CLK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=10
.ends
