dp_spacer_tapped supply current with CLK held high and then low
XDUT CLK VDD VSS dp_spacer_tapped
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 {vdd} 5u {vdd} 5.01u 0 10u 0)
.tran 10n 10u
.control
run
meas tran i_high avg i(VDD) from=1u to=5u
meas tran i_low avg i(VDD) from=6u to=10u
let idd_na = 1e9 * max(abs(i_high), abs(i_low))
print idd_na
.endc
.end
