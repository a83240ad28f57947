// One dp_and2 between two dp_tapend slices.
module dp_and2_tapped (
    input  A,
    input  B,
    input  CLK,
    output Y
);
    assign Y = CLK & A & B;
endmodule
