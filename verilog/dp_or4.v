// Footed domino OR4, Y low in precharge and A | B | C | D in evaluate.
module dp_or4 (
    input  A,
    input  B,
    input  C,
    input  D,
    input  CLK,
    output Y
);
    assign Y = CLK & (A | B | C | D);
endmodule
