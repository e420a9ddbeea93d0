`timescale 1ns/1ps

module saptca_seq_reset_tb;

  localparam int PERIOD = 1000;

  logic ph1 = 1'bx;
  logic ph2 = 1'bx;
  logic rst_n = 1'bx;
  wire rst, xfer, preset, ready;

  bit checking = 1'b0;
  bit [3:0] unknown = '0;

  saptca_seq dut (.ph1, .ph2, .rst_n, .rst, .xfer, .preset, .ready);

  // phases, unknown for the first 1.3 periods
  initial begin
    #1300;
    forever begin
      ph1 = 1'b1;
      ph2 = 1'b0;
      #480 ph1 = 1'b0;
      #20 ph2 = 1'b1;
      #480 ph2 = 1'b0;
      #20;
    end
  end

  task automatic sample(string when);
    logic [3:0] outputs;
    outputs = {rst, xfer, preset, ready};
    for (int k = 0; k < 4; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
        if (!unknown[k]) $display("unknown output %s = %b at %0t ns (%s)", name(k), outputs[k], $time, when);
        unknown[k] = 1'b1;
      end
  endtask

  function automatic string name(int k);
    case (k)
      3: return "rst";
      2: return "xfer";
      1: return "preset";
      default: return "ready";
    endcase
  endfunction

  always @(ph1 or ph2)
    if (checking) begin
      #1 sample("after a phase edge");
    end

  // rst_n unknown, then low mid-period with the phases running, then released; the
  // outputs are judged from 1 ns after rst_n falls to the end
  initial begin
    $timeformat(-9, 0, "", 0);
    #2650 rst_n = 1'b0;
    #1 checking = 1'b1;
    sample("rst_n low");
    #3000 rst_n = 1'b1;
    #1 sample("rst_n released");
    #12000;
    if (ready !== 1'b1) $display("ready still %b after twelve periods", ready);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
