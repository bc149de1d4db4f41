// ----------------------------------------------------------------------------------------------
// decim_sinc3.sv  Hogenauer sinc3 decimator, R = 88, 21 bits
// ----------------------------------------------------------------------------------------------
// PD is synchronous: CLK keeps running through power-down, and a synchronous clear leaves no
// recovery or removal check and no release race across the 21-bit registers.
// Every register wraps: two's-complement CIC arithmetic needs no saturation, only W >= 1 + 3·log2 R.
module decim_sinc3 #(
  parameter int R = 88,                                 // decimation ratio
  parameter int W = 21                                  // 1 + 3·log2(88) = 20.4
) (
  input  logic         CLK,
  input  logic         PD,                              // active high, synchronous
  input  logic         BIT,                             // 1 -> +1, 0 -> -1
  input  logic         ZERO,                            // 1 -> 0, BIT ignored
  output logic [W-1:0] DOUT,                            // two's complement, ±R^3 at constant ±1
  output logic         STB,                             // one clock with each new DOUT
  output logic         VALID                            // from the third output on, held
);

  localparam int CW = $clog2(R);

  logic [W-1:0]  x;                                     // input as ±1 or 0
  logic [W-1:0]  i1, i2, i3;                            // integrators at fs
  logic [W-1:0]  d1, d2, d3;                            // comb delays at fs/R
  logic [W-1:0]  c1, c2, c3;                            // comb outputs
  logic [CW-1:0] cnt;                                   // decimation phase
  logic          tick;                                  // one clock after the phase wraps
  logic [1:0]    nout;                                  // outputs since PD, saturating at 2

  assign x  = ZERO ? '0 : (BIT ? W'(1) : {W{1'b1}});
  assign c1 = i3 - d1;
  assign c2 = c1 - d2;
  assign c3 = c2 - d3;

  // integrators
  always_ff @(posedge CLK) begin
    if (PD) begin
      i1 <= '0;
      i2 <= '0;
      i3 <= '0;
    end else begin
      i1 <= i1 + x;
      i2 <= i2 + i1;
      i3 <= i3 + i2;
    end
  end

  // decimation phase
  // The tick trails the wrap by one clock, so the third output's 3·R-2 bit window holds
  // no bit from before the PD release.
  always_ff @(posedge CLK) begin
    if (PD) begin
      cnt  <= '0;
      tick <= 1'b0;
    end else begin
      cnt  <= (cnt == CW'(R - 1)) ? '0 : cnt + 1'b1;
      tick <= (cnt == CW'(R - 1));
    end
  end

  // combs at fs/R
  // Written as selects, not if (tick), so that an unknown tick reaches the outputs.
  always_ff @(posedge CLK) begin
    if (PD) begin
      d1    <= '0;
      d2    <= '0;
      d3    <= '0;
      DOUT  <= '0;
      STB   <= 1'b0;
      nout  <= '0;
      VALID <= 1'b0;
    end else begin
      d1    <= tick ? i3 : d1;
      d2    <= tick ? c1 : d2;
      d3    <= tick ? c2 : d3;
      DOUT  <= tick ? c3 : DOUT;
      STB   <= tick;
      nout  <= (tick && nout != 2'd2) ? nout + 1'b1 : nout;
      VALID <= VALID | (tick & (nout == 2'd2));
    end
  end

endmodule
