// ----------------------------------------------------------------------------------------------
// decim_reset_tb.sv  unknown output bits after PD, in Icarus
// ----------------------------------------------------------------------------------------------
// Every register starts unknown: a register without its reset leaves X on DOUT, STB or VALID.
`timescale 1ns / 1ps

module decim_reset_tb;

  localparam int  R      = 88;                          // decimation ratio
  localparam int  W      = 21;                          // output width
  localparam int  CYCLES = 6 * R;                       // after release: six outputs
  localparam real TCLK   = 1000.0 / 14.08;              // ns, fast mode

  logic         clk = 1'b0, pd = 1'b1, bit_i = 1'b0, zero_i = 1'b0;
  logic [W-1:0] dout;
  logic         stb, valid;
  logic [15:0]  lfsr = 16'hACE1;                        // fixed seed
  int           unknown_bits = 0, clocks = 0, strobes = 0;
  bit           armed = 1'b0;

  always #(TCLK / 2.0) clk = ~clk;

  decim_sinc3 dut (.CLK(clk), .PD(pd), .BIT(bit_i), .ZERO(zero_i), .DOUT(dout), .STB(stb),
                   .VALID(valid));

  // BIT and ZERO toggle through PD, then follow an LFSR
  always @(negedge clk) begin
    lfsr   <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bit_i  <= pd ? ~bit_i : lfsr[0];
    zero_i <= pd ? bit_i : lfsr[7] & lfsr[3];
  end

  // counted from the first negative edge after a rising edge under PD
  always @(negedge clk) begin
    if (armed) begin
      for (int i = 0; i < W; i++) if ($isunknown(dout[i])) unknown_bits++;
      if ($isunknown(stb))   unknown_bits++;
      if ($isunknown(valid)) unknown_bits++;
      if (stb === 1'b1) strobes++;
      clocks++;
    end
  end
  always @(posedge clk) if (pd) armed <= 1'b1;

  initial begin
    repeat (4) @(negedge clk);
    pd = 1'b0;
    repeat (CYCLES) @(negedge clk);
    pd = 1'b1;                                          // PD again, mid-frame
    repeat (3) @(negedge clk);
    pd = 1'b0;
    repeat (CYCLES) @(negedge clk);
    $display("unknown_bits = %0d", unknown_bits);
    // a known but idle decimator proves nothing
    if (unknown_bits == 0 && strobes < 10)
      $fatal(1, "decim_reset: %0d strobes in %0d clocks, the decimator did not run", strobes, clocks);
    $finish;
  end

endmodule
