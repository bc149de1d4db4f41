// ----------------------------------------------------------------------------------------------
// decim_tb.sv  model levels into the sinc3 decimator, against a convolution
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module decim_tb;

  localparam int  R    = 88;                            // decimation ratio
  localparam int  W    = 21;                            // output width
  localparam int  N    = 3 * R - 2;                     // sinc3 impulse response length
  localparam int  LAT  = 4;                             // bit's edge to the edge that reads its output
  localparam int  HL   = 512;                           // history ring, > N + LAT
  localparam real TCLK = 1000.0 / 14.08;                // ns, fast mode
  localparam real FS   = 0.8;                           // V, differential full scale
  // streams: STREAMS = 0 one bit, 1 three levels, 2 both (the default)
`ifndef STREAMS
  `define STREAMS 2
`endif
  localparam bit  ONE_BIT = (`STREAMS != 1);
  localparam bit  THREE   = (`STREAMS != 0);

  logic clk = 1'b0, pd = 1'b1, tri_m = 1'b0, bit_m, zero_m, bit_d = 1'b0, zero_d = 1'b0;
  logic force_on = 1'b0, force_val = 1'b0;              // bypass of the model
  logic force_zero = 1'b0;                              // forced level 0, BIT random
  logic [15:0] lfsr = 16'hACE1;                         // fixed seed
  real  u = 0.0;
  logic [W-1:0] dout;
  logic         stb, valid;

  longint h [N];                                        // integer weights
  int     hist [HL];                                    // ±1 or 0, 0 before release
  int     n, nstb, last_stb, failures, outputs, ones, zeros, mids, n_pos, n_neg, n_mid;
  int     tri_outputs;                                  // compared outputs of a 3-level stream
  bit     valid_seen;

  always #(TCLK / 2.0) clk = ~clk;

  sdm_model   mod (.clk(clk), .pd(pd), .tri_i(tri_m), .u(u), .bit_o(bit_m), .zero_o(zero_m));
  decim_sinc3 dut (.CLK(clk), .PD(pd), .BIT(bit_d), .ZERO(zero_d), .DOUT(dout), .STB(stb),
                   .VALID(valid));

  // the quantizer's latched level, held across the rising edge; under a forced zero BIT is noise
  always @(negedge clk) begin
    lfsr   <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bit_d  <= force_zero ? lfsr[0] : (force_on ? force_val : bit_m);
    zero_d <= force_zero ? 1'b1    : (force_on ? 1'b0      : zero_m);
  end

  function automatic longint sinc3_ref(int m);
    longint y = 0;
    for (int k = 0; k < N; k++)
      if (m - k >= 1) y += h[k] * hist[(m - k) % HL];
    return y;
  endfunction

  function automatic void fail(string what);
    failures++;
    if (failures <= 10) $display("FAIL edge %0d: %s", n, what);
  endfunction

  // reference and checks; the DUT's outputs read here are those of the previous edge
  always @(posedge clk) begin
    if (pd) begin
      n = 0; nstb = 0; last_stb = 0; valid_seen = 0;
    end else begin
      n++;
      hist[n % HL] = zero_d ? 0 : (bit_d ? 1 : -1);
      if (zero_d) mids++; else if (bit_d) ones++; else zeros++;
      if (n == 1 && (stb !== 1'b0 || valid !== 1'b0)) fail("STB or VALID set on the reset edge");
      if (valid_seen && valid !== 1'b1) fail("VALID fell");
      if (!valid_seen && valid === 1'b1 && stb !== 1'b1) fail("VALID rose without a strobe");
      if (stb === 1'b1 && n > 1) begin
        automatic int     m    = n - LAT;
        automatic bit     full = (m - N + 1 >= 1);
        automatic longint y    = sinc3_ref(m);
        nstb++;
        if (nstb > 1 && n - last_stb != R) fail($sformatf("strobes %0d apart", n - last_stb));
        last_stb = n;
        if (valid === 1'b1) begin
          if (!valid_seen && nstb != 3) fail($sformatf("VALID rose with output %0d", nstb));
          valid_seen = 1;
          if (!full) fail("VALID on an output whose window reaches before the release");
          outputs++;
          if (tri_m) tri_outputs++;
          if ($signed(dout) != y) fail($sformatf("DOUT %0d, reference %0d", $signed(dout), y));
          if ($signed(dout) ==  R * R * R) n_pos++;
          if ($signed(dout) == -R * R * R) n_neg++;
          if (force_zero && $signed(dout) == 0) n_mid++;
        end else begin
          if (full) fail($sformatf("output %0d complete but not VALID", nstb));
          if (nstb > 2) fail($sformatf("output %0d not VALID", nstb));
        end
      end else if (stb !== 1'b0 && n > 1) fail("STB unknown");
    end
  end

  // TRI changes under PD only, as the chip's pin
  task automatic run_pd(int cycles, bit three = 1'b0);
    @(negedge clk) pd = 1'b1;
    tri_m = three;
    repeat (cycles) @(negedge clk);
    pd = 1'b0;
  endtask

  task automatic run_dc(real volts, int cycles);
    @(negedge clk) u = volts;
    repeat (cycles) @(negedge clk);
  endtask

  task automatic run_sine(real amp, real periods_out, int cycles);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk) u = amp * $sin(2.0 * 3.141592653589793 * i / (R * periods_out));
    end
  endtask

  task automatic run_forced(bit v, int cycles);
    @(negedge clk) begin force_on = 1'b1; force_val = v; end
    repeat (cycles) @(negedge clk);
    force_on = 1'b0;
  endtask

  task automatic run_zero(int cycles);
    @(negedge clk) force_zero = 1'b1;
    repeat (cycles) @(negedge clk);
    force_zero = 1'b0;
  endtask

  task automatic one_bit_streams();
    run_pd(5);  run_dc( 0.375 * FS, 40 * R);            // DC, +3/8 FS
    run_pd(3);  run_dc(-0.7 * FS, 40 * R);              // DC, -0.7 FS
    run_pd(7);  run_sine(0.63 * FS, 61.3, 200 * R);     // slow sine, -4 dBFS
    run_dc(0.0, 2 * R + 17);                            // PD mid-frame
    run_pd(1);  run_forced(1'b1, 6 * R);                // constant +1: +R^3
    run_forced(1'b0, 6 * R);                            // constant -1: -R^3
    run_dc(0.0, 4 * R);
  endtask

  // three levels (TRI = 1), the model's thresholds
  task automatic three_level_streams();
    run_pd(4, 1'b1);  run_dc( 0.375 * FS, 40 * R);      // DC, +3/8 FS
    run_pd(2, 1'b1);  run_sine(0.63 * FS, 61.3, 200 * R);  // slow sine, -4 dBFS
    run_dc(-0.7 * FS, 30 * R);                          // DC, -0.7 FS, no reset between
    run_zero(6 * R);                                    // constant 0, BIT random: 0
    run_forced(1'b1, 6 * R);                            // constant +1: +R^3
    run_forced(1'b0, 6 * R);                            // constant -1: -R^3
    run_pd(1);  run_dc(0.0, 4 * R);                     // back to one bit
  endtask

  initial begin
    failures = 0; outputs = 0; ones = 0; zeros = 0; mids = 0; n_pos = 0; n_neg = 0; n_mid = 0;
    tri_outputs = 0;
    foreach (hist[i]) hist[i] = 0;
    // sinc3 weights: three boxcars of R ones, convolved
    begin
      automatic longint b1 [N], b2 [N];
      foreach (b1[i]) b1[i] = (i < R) ? 1 : 0;
      foreach (b2[i]) begin b2[i] = 0; for (int j = 0; j < R; j++) if (i - j >= 0) b2[i] += b1[i - j]; end
      foreach (h[i])  begin h[i]  = 0; for (int j = 0; j < R; j++) if (i - j >= 0) h[i]  += b2[i - j]; end
    end
    if (ONE_BIT) one_bit_streams();
    if (THREE) three_level_streams();
    // three whole outputs in each forced run of 6R clocks
    if (n_pos < 3 * (ONE_BIT + THREE) || n_neg < 3 * (ONE_BIT + THREE))
      fail($sformatf("%0d outputs at +R^3, %0d at -R^3", n_pos, n_neg));
    if (THREE && n_mid < 2) fail($sformatf("%0d outputs at 0 under a forced zero", n_mid));
    $display("failures = %0d", failures);
    $display("outputs = %0d", outputs);
    $display("tri_outputs = %0d", tri_outputs);
    if (outputs <= 100) $fatal(1, "only %0d outputs compared", outputs);
    if (THREE && tri_outputs <= 100)
      $fatal(1, "only %0d outputs of three levels compared", tri_outputs);
    if (ones < 1000 || zeros < 1000 || (THREE && mids < 1000))
      $fatal(1, "stream of %0d +1, %0d -1, %0d 0: the model does not modulate", ones, zeros, mids);
    $finish;
  end

endmodule
