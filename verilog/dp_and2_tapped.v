// One dp_and2 between two dp_tapend slices, written by slices/views.py.
module dp_and2_tapped (
    input  A, B,
    input  CLK,
    output Y
);
    assign Y = CLK & A & B;
endmodule
