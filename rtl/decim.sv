// Popcount of the thermometer word and a sinc3 decimator by 64.
module decim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] d,
  output logic [22:0] out,
  output logic        valid
);

  localparam int WIDTH = 23;  // 16 * 64**3 = 2**22

  // POPCOUNT
  logic [4:0] count;

  always_comb begin
    count = '0;
    for (int k = 0; k < 16; k++)
      count = count + 5'(d[k]);
  end

  // INTEGRATORS
  // Each stage adds the previous stage's registered value, so the chain is pipelined and wraps
  // modulo 2**23. The combs undo the wrap because the true output fits in 23 bits.
  logic [WIDTH-1:0] integ1, integ2, integ3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + WIDTH'(count);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // DECIMATION PHASE
  logic [5:0] phase;
  logic       strobe;

  assign strobe = phase == 6'd63;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      phase <= '0;
    else
      phase <= phase + 6'd1;
  end

  // COMBS
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;

  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      out    <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= strobe;
      if (strobe) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        out    <= comb3;
      end
    end
  end

endmodule
