// Three dp_and2 bits between two dp_tapend slices.
module dp_and2_x3 (
    input  A0, B0,
    input  A1, B1,
    input  A2, B2,
    input  CLK,
    output Y0, Y1, Y2
);
    assign Y0 = CLK & A0 & B0;
    assign Y1 = CLK & A1 & B1;
    assign Y2 = CLK & A2 & B2;
endmodule
