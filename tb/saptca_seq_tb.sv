`timescale 1ns/1ps

module saptca_seq_tb;

  localparam int PERIOD = 1000;
  localparam int PH1_RISE = 0;
  localparam int PH1_FALL = 480;
  localparam int PH2_RISE = 500;
  localparam int PH2_FALL = 980;
  localparam int READ_DELAY = 470;
  localparam int PRESET_PERIODS = 6;
  localparam int HOLD_PERIODS = 8;

  localparam real VEX = 0.9;
  localparam real CF = 1e-12;
  localparam real TOLERANCE = 0.01;
  localparam real FLOOR = 2e-3;

  logic ph1 = 1'b1;
  logic ph2 = 1'b0;
  logic rst_n = 1'b1;
  logic rst, xfer, preset, ready;
  real dc = 0.0;
  real vod;

  bit armed = 1'b0;
  int failures = 0;
  int transfers = 0;
  int conversions = 0;

  saptca_seq dut (.ph1, .ph2, .rst_n, .rst, .xfer, .preset, .ready);
  saptca_model model (.rst, .xfer, .preset, .dc, .vod);

  // phases
  always begin
    ph1 = 1'b1;
    #(PH1_FALL - PH1_RISE) ph1 = 1'b0;
    #(PH2_RISE - PH1_FALL) ph2 = 1'b1;
    #(PH2_FALL - PH2_RISE) ph2 = 1'b0;
    #(PERIOD - PH2_FALL);
  end

  function automatic int phase();
    return int'($time % 64'(PERIOD));
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // phase edges of the gated outputs, judged once rst_n has first fallen
  always @(negedge rst_n) armed = 1'b1;

  always @(posedge rst or posedge xfer)
    if (armed && rst && xfer) fail("rst and xfer high together");

  always @(negedge rst) if (armed) begin
    if (phase() != PH1_FALL) fail($sformatf("rst fell %0d ns into the period, not with ph1", phase()));
    if (!ready) fail("rst fell before ready");
  end

  always @(posedge rst)
    if (armed && phase() != PH1_RISE && rst_n)
      fail($sformatf("rst rose %0d ns into the period, not with ph1", phase()));

  always @(posedge xfer) if (armed) begin
    if (phase() != PH2_RISE) fail($sformatf("xfer rose %0d ns into the period, not with ph2", phase()));
    if (!ready) fail("xfer rose before ready");
    transfers++;
  end

  always @(negedge xfer)
    if (armed && phase() != PH2_FALL && rst_n)
      fail($sformatf("xfer fell %0d ns into the period, not with ph2", phase()));

  always @(posedge preset)
    if (armed && rst_n) fail("preset rose with rst_n high");

  always @(negedge ready)
    if (armed && rst_n) fail("ready fell with rst_n high");

  always @(posedge ready)
    if (armed && phase() != PH1_RISE) fail($sformatf("ready rose %0d ns into the period, not with ph1", phase()));

  // rst_n held low, then released at the given time into a period; the ph1 periods are
  // counted at each ph1 falling edge, once the rising edge that starts them has acted
  task automatic power_up(int release_phase);
    int preset_periods = 0;
    int hold_periods = 0;
    bit preset_ended = 1'b0;

    #1;
    if (!(rst === 1'b1 && xfer === 1'b0 && preset === 1'b1 && ready === 1'b0))
      fail($sformatf("with rst_n low: rst %b xfer %b preset %b ready %b, expected 1 0 1 0", rst, xfer, preset, ready));
    repeat (2) @(posedge ph1);
    #(release_phase);
    rst_n = 1'b1;
    #1;
    if (!(rst === 1'b1 && xfer === 1'b0 && preset === 1'b1 && ready === 1'b0))
      fail($sformatf("after rst_n rose: rst %b xfer %b preset %b ready %b, expected 1 0 1 0", rst, xfer, preset, ready));

    for (int period = 1; period <= 2 * HOLD_PERIODS; period++) begin
      @(posedge ph1);
      @(negedge ph1);
      if (ready) break;
      hold_periods++;
      if (preset) begin
        if (preset_ended) fail("preset returned after falling");
        preset_periods++;
      end else preset_ended = 1'b1;
      if (rst !== 1'b1 || xfer !== 1'b0) fail($sformatf("rst %b xfer %b during the reset hold", rst, xfer));
    end

    if (preset_periods != PRESET_PERIODS)
      fail($sformatf("preset held for %0d ph1 periods, expected %0d", preset_periods, PRESET_PERIODS));
    if (hold_periods != HOLD_PERIODS)
      fail($sformatf("reset held for %0d ph1 periods, expected %0d", hold_periods, HOLD_PERIODS));
    if (ready !== 1'b1) fail("ready never rose");
    if (preset !== 1'b0) fail("preset still high with ready");
    $display("release at %0d ns: preset for %0d periods, reset for %0d, ready %b", release_phase, preset_periods,
             hold_periods, ready);
  endtask

  // one reset and transfer period, dc set in reset; the output is read 10 ns before each phase ends
  task automatic convert(real imbalance);
    real expected, limit, reset_level, transfer_level;
    int count;

    @(posedge ph1);
    count = transfers;
    conversions++;
    dc = imbalance;
    #(READ_DELAY);
    reset_level = vod;
    @(posedge ph2);
    #(READ_DELAY);
    transfer_level = vod;

    expected = -imbalance * VEX / CF;
    limit = TOLERANCE * (expected < 0 ? -expected : expected);
    if (limit < FLOOR) limit = FLOOR;
    if (reset_level > FLOOR || reset_level < -FLOOR)
      fail($sformatf("vod %.4f V at the end of reset, expected 0", reset_level));
    if (transfers != count + 1) fail($sformatf("%0d transfers in one period", transfers - count));
    if (transfer_level > expected + limit || transfer_level < expected - limit)
      fail($sformatf("dc %.2f pF: vod %.4f V, expected %.4f V within %.4f V", imbalance * 1e12, transfer_level,
                     expected, limit));
    else
      $display("dc %.2f pF: vod %.4f V, expected %.4f V", imbalance * 1e12, transfer_level, expected);
  endtask

  real imbalances[] = '{-0.5e-12, -0.2e-12, 0.0, 0.3e-12, 0.5e-12, 0.1e-12, -0.05e-12};

  // rst_n falls shortly after time zero, because a level held from the start makes no edge
  initial begin
    $timeformat(-9, 0, "", 0);
    #5 rst_n = 1'b0;
    power_up(730);
    foreach (imbalances[k]) convert(imbalances[k]);

    // a second reset from mid-transfer, released during ph1
    @(posedge ph2);
    #200;
    rst_n = 1'b0;
    power_up(250);
    convert(0.5e-12);
    convert(-0.5e-12);

    // besides the conversions, the first transfer after each release and the one that
    // rst_n cut short
    @(posedge ph1);
    if (transfers != conversions + 3) fail($sformatf("%0d transfers, expected %0d", transfers, conversions + 3));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "saptca_seq_tb: timed out");
  end

endmodule
