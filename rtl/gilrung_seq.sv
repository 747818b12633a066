// ----------------------------------------------------------------------------
// gilrung_seq.sv    Code mux, test-mode sequencer and mode enables
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gilrung_seq (
    input  logic [7:0] code,
    input  logic       test_en,
    input  logic       test_sel,
    input  logic       pd,
    input  logic       test_clk,
    input  logic       rst_n,
    output logic [7:0] q,
    output logic       done,
    output logic       out_en,
    output logic       tap_en,
    output logic       awake
);

    logic [7:0] count;
    logic       falling;
    logic       clear_n;

    // test_en low and pd high clear the sequence as rst_n does, so that
    // leaving either always starts from code 0.
    assign clear_n = rst_n & test_en & ~pd;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge test_clk or negedge clear_n) begin
        if (!clear_n) begin
            count   <= 8'd0;
            falling <= 1'b0;
            done    <= 1'b0;
        end else if (!falling) begin
            if (count == 8'd255) begin
                count   <= 8'd254;
                falling <= 1'b1;
            end else begin
                count <= count + 8'd1;
            end
        end else if (count != 8'd0) begin
            count <= count - 8'd1;
            if (count == 8'd1) done <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Code mux
    // ------------------------------------------------------------------------
    assign q = pd ? 8'd0 : (test_en ? count : code);

    // ------------------------------------------------------------------------
    // Mode enables
    // ------------------------------------------------------------------------
    // awake drives the power-down level shifter, whose reset side is asleep,
    // so that shifter takes the inverse of pd.
    assign out_en = test_en & ~test_sel & ~pd;
    assign tap_en = test_en &  test_sel & ~pd;
    assign awake  = ~pd;

endmodule
