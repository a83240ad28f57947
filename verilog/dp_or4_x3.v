// Three dp_or4 bits between two dp_tapend slices, written by slices/views.py.
module dp_or4_x3 (
    input  A0, B0, C0, D0,
    output Y0,
    input  A1, B1, C1, D1,
    output Y1,
    input  A2, B2, C2, D2,
    output Y2,
    input  CLK
);
    assign Y0 = CLK & (A0 | B0 | C0 | D0);
    assign Y1 = CLK & (A1 | B1 | C1 | D1);
    assign Y2 = CLK & (A2 | B2 | C2 | D2);
endmodule
