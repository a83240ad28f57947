// Three dp_and2 bits between two dp_tapend slices, written by slices/views.py.
module dp_and2_x3 (
    input  A0, B0,
    output Y0,
    input  A1, B1,
    output Y1,
    input  A2, B2,
    output Y2,
    input  CLK
);
    assign Y0 = CLK & A0 & B0;
    assign Y1 = CLK & A1 & B1;
    assign Y2 = CLK & A2 & B2;
endmodule
