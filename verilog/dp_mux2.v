// Footed domino MUX2 with a one-hot select pair, Y low in precharge.
module dp_mux2 (
    input  D0,
    input  D1,
    input  S,
    input  SN,
    input  CLK,
    output Y
);
    assign Y = CLK & (S & D1 | SN & D0);
endmodule
