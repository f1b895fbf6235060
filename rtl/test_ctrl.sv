// Test register of the analog test path.
// The tester shifts a 4-bit word in on sdi, bit 3 first, on rising sclk while sle is low.
// With sle high, the first rising edge deselects every node and the next one copies the word
// to the output register, so the mux passes through "no node" between two codes.
// rst_n clears both registers asynchronously, which leaves the test path off.

module test_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    output logic       sdo,
    output logic [6:1] sel,
    output logic       idle,
    output logic       test_en
);

    logic [3:0] shift;
    logic [2:0] test_sel;
    logic       armed;

    // shift register
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift <= 4'b0000;
        else if (!sle)
            shift <= {shift[2:0], sdi};
    end

    assign sdo = shift[3];

    // output register
    // The first edge with sle high clears test_sel and arms the copy, which every
    // later edge with sle high then makes.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            test_en  <= 1'b0;
            test_sel <= 3'd0;
            armed    <= 1'b0;
        end else if (!sle) begin
            armed <= 1'b0;
        end else if (!armed) begin
            test_sel <= 3'd0;
            armed    <= 1'b1;
        end else begin
            test_en  <= shift[3];
            test_sel <= shift[2:0];
        end
    end

    // node decode
    always_comb begin
        for (int k = 1; k <= 6; k++)
            sel[k] = test_en && (test_sel == 3'(k));
    end

    assign idle = ~|sel;

endmodule
