// Eleven bits of dp_and2, dp_or4 and dp_mux2 in one row with three dp_tapend slices, written by slices/views.py.
module dp_pairs (
    input  A0, B0,
    output Y0,
    input  A1, B1,
    output Y1,
    input  A2, B2, C2, D2,
    output Y2,
    input  A3, B3, C3, D3,
    output Y3,
    input  D0_4, D1_4, S4, SN4,
    output Y4,
    input  D0_5, D1_5, S5, SN5,
    output Y5,
    input  D0_6, D1_6, S6, SN6,
    output Y6,
    input  A7, B7,
    output Y7,
    input  D0_8, D1_8, S8, SN8,
    output Y8,
    input  A9, B9, C9, D9,
    output Y9,
    input  A10, B10,
    output Y10,
    input  CLK
);
    assign Y0 = CLK & A0 & B0;
    assign Y1 = CLK & A1 & B1;
    assign Y2 = CLK & (A2 | B2 | C2 | D2);
    assign Y3 = CLK & (A3 | B3 | C3 | D3);
    assign Y4 = CLK & (S4 & D1_4 | SN4 & D0_4);
    assign Y5 = CLK & (S5 & D1_5 | SN5 & D0_5);
    assign Y6 = CLK & (S6 & D1_6 | SN6 & D0_6);
    assign Y7 = CLK & A7 & B7;
    assign Y8 = CLK & (S8 & D1_8 | SN8 & D0_8);
    assign Y9 = CLK & (A9 | B9 | C9 | D9);
    assign Y10 = CLK & A10 & B10;
endmodule
