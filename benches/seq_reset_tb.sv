// ----------------------------------------------------------------------------
// seq_reset_tb.sv    Sequencer reset from unknown state, Icarus
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_reset_tb;

    logic [7:0] code;
    logic       test_en;
    logic       test_sel;
    logic       pd;
    logic       test_clk;
    logic       rst_n;
    wire  [7:0] q;
    wire        done;
    wire        out_en;
    wire        tap_en;
    wire        awake;

    int unknown_bits = 0;
    int samples      = 0;

    gilrung_seq dut (
        .code     (code),
        .test_en  (test_en),
        .test_sel (test_sel),
        .pd       (pd),
        .test_clk (test_clk),
        .rst_n    (rst_n),
        .q        (q),
        .done     (done),
        .out_en   (out_en),
        .tap_en   (tap_en),
        .awake    (awake)
    );

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------
    // Each output bit is tested with === so that x and z are counted, which
    // == would pass over.
    function automatic int unknown(input logic value);
        return (value === 1'bx || value === 1'bz) ? 1 : 0;
    endfunction

    task automatic sample(input string label);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            unknown_bits += unknown(q[bit_index]);
        unknown_bits += unknown(done) + unknown(out_en) + unknown(tap_en) + unknown(awake);
        samples++;
        $display("sample %s test_en=%b test_sel=%b pd=%b q=%b done=%b out_en=%b tap_en=%b awake=%b",
                 label, test_en, test_sel, pd, q, done, out_en, tap_en, awake);
    endtask

    task automatic edge_clock();
        #20 test_clk = 1'b1;
        #20 test_clk = 1'b0;
    endtask

    task automatic release_and_edge();
        #20 sample("released");
        edge_clock();
        sample("edge");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Every input and every flop starts unknown. Reset is applied with
    // test_en, test_sel and pd each in both states before the code and the
    // clock are known, and pd high must force the code to 0 even then.
    initial begin
        code     = 8'bx;
        test_en  = 1'bx;
        test_sel = 1'bx;
        pd       = 1'bx;
        test_clk = 1'bx;
        rst_n    = 1'bx;
        #50;

        rst_n    = 1'b0;
        test_en  = 1'b1;
        test_sel = 1'b0;
        pd       = 1'b0;
        #20 sample("reset");
        test_sel = 1'b1;
        #20 sample("reset");
        pd = 1'b1;
        #20 sample("reset");
        test_en = 1'b0;
        #20 sample("reset");
        pd   = 1'b0;
        code = 8'b1010_0101;
        #20 sample("reset");
        test_sel = 1'b0;
        #20 sample("reset");

        test_clk = 1'b0;
        test_en  = 1'b1;
        #20 sample("reset");
        rst_n = 1'b1;
        release_and_edge();
        edge_clock();
        sample("edge");

        // mode changes and power-down
        test_en = 1'b0;
        release_and_edge();
        test_en = 1'b1;
        release_and_edge();

        test_sel = 1'b1;
        #20 sample("released");
        pd = 1'b1;
        #20 sample("power_down");
        edge_clock();
        sample("power_down");
        pd = 1'b0;
        release_and_edge();

        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
