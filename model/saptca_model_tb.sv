`timescale 1ns/1ps

module saptca_model_tb;

  localparam real PERIOD_NS = 1000;
  localparam real READ_NS = 970;
  localparam int PERIODS = 6;
  localparam real SETTLED_V = 1e-5;
  localparam real DC = 0.5e-12;

  logic ph1 = 1;
  logic ph2 = 0;
  logic preset = 1;
  real vod_pos;
  real vod_neg;

  saptca_model positive (.rst(ph1), .xfer(ph2), .preset(preset), .dc(DC), .vod(vod_pos));
  saptca_model negative (.rst(ph1), .xfer(ph2), .preset(preset), .dc(-DC), .vod(vod_neg));

  // phases at the transfer bench's mid-edges
  initial begin
    #480.5;
    forever begin
      ph1 = 0;
      #20 ph2 = 1;
      #480 ph2 = 0;
      #20 ph1 = 1;
      #480;
    end
  end

  initial #990.5 preset = 0;

  // first period whose reading is within SETTLED_V of the one before
  real pos_reading[1:PERIODS];
  real neg_reading[1:PERIODS];
  int pick;
  real slope;
  real ideal;
  real error;

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  initial begin
    #(READ_NS);
    for (int k = 1; k <= PERIODS; k++) begin
      #(PERIOD_NS);
      pos_reading[k] = vod_pos;
      neg_reading[k] = vod_neg;
    end

    pick = PERIODS;
    for (int k = 2; k <= PERIODS; k++) begin
      if (magnitude(pos_reading[k] - pos_reading[k - 1]) < SETTLED_V && magnitude(neg_reading[k] - neg_reading[k - 1]) < SETTLED_V) begin
        pick = k;
        break;
      end
    end

    slope = (pos_reading[pick] - neg_reading[pick]) / (2 * DC);
    ideal = -positive.vex / positive.cf;
    error = 100 * (slope / ideal - 1);
    $display("model_period = %0d", pick);
    $display("model_vod_pos_mv = %.6g", 1e3 * pos_reading[pick]);
    $display("model_vod_neg_mv = %.6g", 1e3 * neg_reading[pick]);
    $display("model_beta = %.6g", positive.beta);
    $display("model_cf_eff_ff = %.6g", 1e15 * positive.cf_eff);
    $display("model_tau_ns = %.6g", 1e9 * positive.tau);
    $display("model_slew_v_per_us = %.6g", 1e-6 * positive.slew);
    $display("model_error_pct = %.6g", error);
    $finish;
  end

endmodule
