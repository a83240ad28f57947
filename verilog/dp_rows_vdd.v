// Two rows of three dp_and2 bits, flipped about a shared VDD rail.
module dp_rows_vdd (
    input  A0, B0, A1, B1, A2, B2,
    input  A3, B3, A4, B4, A5, B5,
    input  CLK,
    output Y0, Y1, Y2, Y3, Y4, Y5
);
    assign Y0 = CLK & A0 & B0;
    assign Y1 = CLK & A1 & B1;
    assign Y2 = CLK & A2 & B2;
    assign Y3 = CLK & A3 & B3;
    assign Y4 = CLK & A4 & B4;
    assign Y5 = CLK & A5 & B5;
endmodule
