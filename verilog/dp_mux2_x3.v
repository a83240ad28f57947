// Three dp_mux2 bits between two dp_tapend slices, written by slices/views.py.
module dp_mux2_x3 (
    input  D0_0, D1_0, S0, SN0,
    output Y0,
    input  D0_1, D1_1, S1, SN1,
    output Y1,
    input  D0_2, D1_2, S2, SN2,
    output Y2,
    input  CLK
);
    assign Y0 = CLK & (S0 & D1_0 | SN0 & D0_0);
    assign Y1 = CLK & (S1 & D1_1 | SN1 & D0_1);
    assign Y2 = CLK & (S2 & D1_2 | SN2 & D0_2);
endmodule
