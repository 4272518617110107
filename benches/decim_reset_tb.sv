// Reset of the sinc3 decimator, at start and in the middle of a run, with four-state outputs.
`timescale 1ns / 1ps

module decim_reset_tb;

    localparam int MaxClocks = 16384;
    localparam int HeldClocks = 3;
    localparam int Shown = 10;

    logic        clk;
    logic        rst_n = 1'b0;
    logic [15:0] d = 'x;
    logic [22:0] out;
    logic        valid;

    logic [15:0] words [MaxClocks];
    logic [23:0] expected [MaxClocks];
    int          clocks, reset_after;
    int          failures = 0;
    int          unknown_outputs = 0;

    decim dut (.clk, .rst_n, .d, .out, .valid);

    initial clk = 1'b0;
    always #195.3125 clk = ~clk;

    function automatic int unknown_bits(logic [23:0] value);
        int count = 0;
        for (int i = 0; i < 24; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(string label, int n, logic [23:0] want);
        int unknown = unknown_bits({valid, out});
        unknown_outputs += unknown;
        if (unknown != 0 || {valid, out} !== want) begin
            failures++;
            if (failures <= Shown)
                $display("%s clock %0d: valid %b out %h, expected valid %b out %h",
                         label, n, valid, out, want[23], want[22:0]);
        end
    endtask

    // Feeds the stream from its start and checks every clock against the reference.
    task automatic run(string label, int length);
        for (int n = 0; n < length; n++) begin
            d = words[n];
            @(negedge clk);
            check(label, n, expected[n]);
        end
    endtask

    // STIMULUS
    // Reset is asserted away from any clock edge and released on a falling edge, as the
    // channel releases it synchronously. d is unknown while reset is held.
    initial begin
        string stream_file, expected_file;

        if (!$value$plusargs("stream=%s", stream_file)
            || !$value$plusargs("expected=%s", expected_file)
            || !$value$plusargs("clocks=%d", clocks)
            || !$value$plusargs("reset_after=%d", reset_after))
            $fatal(1, "needs +stream=, +expected=, +clocks= and +reset_after=");
        if (clocks < 1 || clocks > MaxClocks || reset_after < 1 || reset_after >= clocks)
            $fatal(1, "clocks = %0d or reset_after = %0d is out of range", clocks, reset_after);
        $readmemh(stream_file, words, 0, clocks - 1);
        $readmemh(expected_file, expected, 0, clocks - 1);

        repeat (HeldClocks) @(negedge clk);
        rst_n = 1'b1;
        run("first run", reset_after);

        #100 rst_n = 1'b0;
        d = 'x;
        #1 check("reset asserted", 0, '0);
        for (int n = 0; n < HeldClocks; n++) begin
            @(negedge clk);
            check("reset held", n, '0);
        end
        rst_n = 1'b1;
        run("after reset", clocks);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
