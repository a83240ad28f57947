// One dp_or4 between two dp_tapend slices, written by slices/views.py.
module dp_or4_tapped (
    input  A, B, C, D,
    input  CLK,
    output Y
);
    assign Y = CLK & (A | B | C | D);
endmodule
