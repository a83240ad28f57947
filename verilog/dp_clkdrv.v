// Precharge clock driver, CK buffered onto the row's CLK line.
module dp_clkdrv (
    input  CK,
    output CLK
);
    assign CLK = CK;
endmodule
