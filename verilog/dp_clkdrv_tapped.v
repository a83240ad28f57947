// One dp_clkdrv beside one dp_tapend, written by slices/views.py.
module dp_clkdrv_tapped (
    input  CK,
    output CLK
);
    assign CLK = CK;
endmodule
