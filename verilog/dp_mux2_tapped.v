// One dp_mux2 between two dp_tapend slices, written by slices/views.py.
module dp_mux2_tapped (
    input  D0, D1, S, SN,
    input  CLK,
    output Y
);
    assign Y = CLK & (S & D1 | SN & D0);
endmodule
