// Six bits of dp_and2, dp_or4 and dp_mux2 in two rows flipped about a shared VDD rail, written by slices/views.py.
module dp_rows_vdd (
    input  A0, B0,
    output Y0,
    input  A1, B1, C1, D1,
    output Y1,
    input  D0_2, D1_2, S2, SN2,
    output Y2,
    input  A3, B3,
    output Y3,
    input  A4, B4, C4, D4,
    output Y4,
    input  D0_5, D1_5, S5, SN5,
    output Y5,
    input  CLK
);
    assign Y0 = CLK & A0 & B0;
    assign Y1 = CLK & (A1 | B1 | C1 | D1);
    assign Y2 = CLK & (S2 & D1_2 | SN2 & D0_2);
    assign Y3 = CLK & A3 & B3;
    assign Y4 = CLK & (A4 | B4 | C4 | D4);
    assign Y5 = CLK & (S5 & D1_5 | SN5 & D0_5);
endmodule
