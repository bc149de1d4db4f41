// ----------------------------------------------------------------------------------------------
// model_tb.sv  sine or DC into the model, bitstream out
// ----------------------------------------------------------------------------------------------
// u[n] = dc + amp sin(2 pi bin n / nfft), n counted from the first clock after pd falls; `skip`
// clocks settle first, then `n` levels go to `out`, one character each: 1 (+1), 0 (-1), z (0).
// Plusargs: +params=FILE +out=FILE +n=N +skip=K +amp=V +dc=V +bin=K +nfft=M
// Optional: +hold=H (pd held for clocks 0..H-1, as the chip's RST), +dc2=V +nstep=S (dc from S),
// +tri=1 (three levels; TRI is set before the first clock, under pd).
`timescale 1ns / 1ps

module model_tb;

  logic   clk = 1'b0, pd = 1'b1, tri_i = 1'b0, bit_o, zero_o;
  real    u = 0.0, x1, x2;
  real    amp, dc, dc2, x1_max = 0.0, x2_max = 0.0, ones = 0.0, zeros = 0.0;
  int     n, skip, bin, nfft, fd, hold = 0, nstep = -1, tri_arg = 0;
  string  out;

  sdm_model dut (.clk(clk), .pd(pd), .tri_i(tri_i), .u(u), .bit_o(bit_o), .zero_o(zero_o),
                 .x1(x1), .x2(x2));

  function automatic real arg_real(string name);
    real r;
    if (!$value$plusargs({name, "=%f"}, r)) $fatal(1, "model_tb: missing +%s=", name);
    return r;
  endfunction

  function automatic int arg_int(string name);
    int k;
    if (!$value$plusargs({name, "=%d"}, k)) $fatal(1, "model_tb: missing +%s=", name);
    return k;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: missing +out=");
    amp  = arg_real("amp");
    dc   = arg_real("dc");
    n    = arg_int("n");
    skip = arg_int("skip");
    bin  = arg_int("bin");
    nfft = arg_int("nfft");
    void'($value$plusargs("hold=%d", hold));
    void'($value$plusargs("tri=%d", tri_arg));
    if (tri_arg != 0 && tri_arg != 1) $fatal(1, "model_tb: +tri=%0d is not 0 or 1", tri_arg);
    tri_i = (tri_arg == 1);
    if ($value$plusargs("nstep=%d", nstep)) dc2 = arg_real("dc2");
    if (n <= 0 || skip < 0 || nfft <= 0) $fatal(1, "model_tb: bad n, skip or nfft");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", out);
    #7;                                     // one edge under pd: reset, TRI read
    for (int k = 0; k < skip + n; k++) begin
      pd = (k < hold);
      u = ((nstep >= 0 && k >= nstep) ? dc2 : dc) + amp * $sin(6.283185307179586 * real'((longint'(bin) * k) % longint'(nfft)) / real'(nfft));
      @(posedge clk);                       // the model samples u[k] and decides bit k
      #1;
      if (k >= skip) begin
        $fwrite(fd, "%s", zero_o ? "z" : (bit_o ? "1" : "0"));
        if (zero_o) zeros += 1.0; else if (bit_o) ones += 1.0;
        if ((x1 < 0 ? -x1 : x1) > x1_max) x1_max = (x1 < 0 ? -x1 : x1);
        if ((x2 < 0 ? -x2 : x2) > x2_max) x2_max = (x2 < 0 ? -x2 : x2);
      end
      @(negedge clk);
    end
    $fwrite(fd, "\n");
    $fclose(fd);
    $display("x1_max = %.6g", x1_max);
    $display("x2_max = %.6g", x2_max);
    $display("ones = %.0f", ones);
    $display("zeros = %.0f", zeros);
    $finish;
  end

  always #5 clk = ~clk;

endmodule
