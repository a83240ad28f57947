// Fourteen bits of dp_and2, dp_or4 and dp_mux2 in one row with six dp_tapend slices, written by slices/views.py.
module dp_pairs (
    input  A0, B0,
    output Y0,
    input  A1, B1,
    output Y1,
    input  A2, B2, C2, D2,
    output Y2,
    input  A3, B3, C3, D3,
    output Y3,
    input  A4, B4, C4, D4,
    output Y4,
    input  D0_5, D1_5, S5, SN5,
    output Y5,
    input  D0_6, D1_6, S6, SN6,
    output Y6,
    input  D0_7, D1_7, S7, SN7,
    output Y7,
    input  A8, B8,
    output Y8,
    input  A9, B9,
    output Y9,
    input  D0_10, D1_10, S10, SN10,
    output Y10,
    input  A11, B11, C11, D11,
    output Y11,
    input  A12, B12, C12, D12,
    output Y12,
    input  A13, B13,
    output Y13,
    input  CLK
);
    assign Y0 = CLK & A0 & B0;
    assign Y1 = CLK & A1 & B1;
    assign Y2 = CLK & (A2 | B2 | C2 | D2);
    assign Y3 = CLK & (A3 | B3 | C3 | D3);
    assign Y4 = CLK & (A4 | B4 | C4 | D4);
    assign Y5 = CLK & (S5 & D1_5 | SN5 & D0_5);
    assign Y6 = CLK & (S6 & D1_6 | SN6 & D0_6);
    assign Y7 = CLK & (S7 & D1_7 | SN7 & D0_7);
    assign Y8 = CLK & A8 & B8;
    assign Y9 = CLK & A9 & B9;
    assign Y10 = CLK & (S10 & D1_10 | SN10 & D0_10);
    assign Y11 = CLK & (A11 | B11 | C11 | D11);
    assign Y12 = CLK & (A12 | B12 | C12 | D12);
    assign Y13 = CLK & A13 & B13;
endmodule
