// Sinc3 decimator against its bit-exact reference over the model's code stream.
`timescale 1ns / 1ps

module decim_tb;

    localparam int MaxClocks = 16384;
    localparam int Shown = 10;  // mismatches printed in full

    logic        clk;
    logic        rst_n = 1'b0;
    logic [15:0] d = '0;
    logic [22:0] out;
    logic        valid;

    logic [15:0] words [MaxClocks];
    logic [23:0] expected [MaxClocks];
    int          clocks;
    int          failures = 0;

    decim dut (.clk, .rst_n, .d, .out, .valid);

    initial clk = 1'b0;
    always #195.3125 clk = ~clk;  // 2.56 MHz

    // STIMULUS AND CHECK
    // d and rst_n change on the falling edge, and outputs are read one falling edge later.
    initial begin
        string stream_file, expected_file;

        if (!$value$plusargs("stream=%s", stream_file)
            || !$value$plusargs("expected=%s", expected_file)
            || !$value$plusargs("clocks=%d", clocks))
            $fatal(1, "needs +stream=, +expected= and +clocks=");
        if (clocks < 1 || clocks > MaxClocks)
            $fatal(1, "clocks = %0d is out of range", clocks);
        $readmemh(stream_file, words, 0, clocks - 1);
        $readmemh(expected_file, expected, 0, clocks - 1);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < clocks; n++) begin
            d = words[n];
            @(negedge clk);
            if ({valid, out} !== expected[n]) begin
                failures++;
                if (failures <= Shown)
                    $display("clock %0d: valid %b out %0d, expected valid %b out %0d",
                             n, valid, out, expected[n][23], expected[n][22:0]);
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
