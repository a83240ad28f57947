// Tap and row end, with no logic.
module dp_tapend (
    input CLK
);
endmodule
