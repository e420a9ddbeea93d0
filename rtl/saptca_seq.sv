// rst_n must rise only once the supply has reached its final value: the bias needs
// up to 5 us from there, which the six preset periods cover.
module saptca_seq (
  input  logic ph1,
  input  logic ph2,
  input  logic rst_n,
  output logic rst,
  output logic xfer,
  output logic preset,
  output logic ready
);

  localparam int PRESET_PERIODS = 6;
  localparam int HOLD_PERIODS = 8;

  // ph1 periods since rst_n, counted on the rising edge that starts each one
  logic [3:0] periods;

  always_ff @(posedge ph1 or negedge rst_n) begin
    if (!rst_n) begin
      periods <= '0;
      preset <= 1'b1;
      ready <= 1'b0;
    end else begin
      if (periods <= 4'(HOLD_PERIODS)) periods <= periods + 4'd1;
      preset <= periods < 4'(PRESET_PERIODS);
      ready <= periods >= 4'(HOLD_PERIODS);
    end
  end

  // ready changes only on a ph1 rising edge, while ph1 is high and ph2 low, so neither
  // gated phase can glitch
  assign rst = ready ? ph1 : 1'b1;
  assign xfer = ready ? ph2 : 1'b0;

endmodule
