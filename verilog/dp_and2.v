// Footed domino AND2, Y low in precharge and A & B in evaluate.
module dp_and2 (
    input  A,
    input  B,
    input  CLK,
    output Y
);
    assign Y = CLK & A & B;
endmodule
