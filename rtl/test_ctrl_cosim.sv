// d_cosim wrapper of test_ctrl, one input and one output vector

`timescale 1ns / 1ps

module test_ctrl_cosim (
    input  logic [3:0] pins_in,
    output logic [8:0] pins_out
);

    // pins_in = {rst_n, sclk, sdi, sle}
    // pins_out = {sdo, sel[6:1], idle, test_en}
    logic       sdo;
    logic [6:1] sel;
    logic       idle;
    logic       test_en;

    test_ctrl core (
        .rst_n   (pins_in[3]),
        .sclk    (pins_in[2]),
        .sdi     (pins_in[1]),
        .sle     (pins_in[0]),
        .sdo     (sdo),
        .sel     (sel),
        .idle    (idle),
        .test_en (test_en)
    );

    assign pins_out = {sdo, sel, idle, test_en};

endmodule
