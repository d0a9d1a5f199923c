`timescale 1ps/1ps

module tb_pa_cal;

  localparam int PERIOD = 6557;

  // drain and latch model
  // the bank and trim take 1.5 periods to settle after a step, modelled as a transport delay
  localparam int BANK_SETTLE = 3 * PERIOD / 2;
  localparam int DECIDE      = 1000;
  localparam int BIAS_CYCLES = 6;

  // expected sequence, counted in rising edges from start
  localparam int         SYNC_EDGES   = 3;
  localparam int         WAIT_CYCLES  = 8;
  localparam int         TRIAL_CYCLES = 6;
  localparam int         DONE_EDGE    = SYNC_EDGES + WAIT_CYCLES + 6 * TRIAL_CYCLES;
  localparam logic [3:0] PROBE_CODE   = 4'd3;

  localparam int SHOWN_FAILS = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       ovr_en = 1'b0;
  logic [3:0] ovr_code = 4'd0;
  logic [1:0] ovr_trim = 2'd0;
  logic       dec = 1'b0;
  logic [3:0] code;
  logic [1:0] trim;
  logic       lat_en;
  logic       done;

  int zvs_trim1 = 5;
  int slope = 4;
  int noise_phase = -1;
  int fails = 0;

  pa_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // zvs code at each trim: the largest code at which the drain is negative at turn-on
  function automatic int zvs_code(input int trim_value);
    return zvs_trim1 + slope * (trim_value - 1);
  endfunction

  function automatic int expected_trim();
    for (int t = 0; t < 3; t++)
      if (zvs_code(t) >= int'(PROBE_CODE)) return t;
    return 3;
  endfunction

  function automatic int expected_code();
    int z = zvs_code(expected_trim());
    return z < 0 ? 0 : (z > 15 ? 15 : z);
  endfunction

  // bank as seen by the drain
  logic [3:0] bank_code = 4'd8;
  logic [1:0] bank_trim = 2'd1;

  always @(code or trim) begin
    bank_code <= #(BANK_SETTLE) code;
    bank_trim <= #(BANK_SETTLE) trim;
  end

  // latch
  // each rising edge with lat_en high takes one decision, which reaches dec DECIDE later and
  // is held until the next one. the first BIAS_CYCLES decisions after lat_en rises read 0
  // because the sense bias is still settling, and noisy runs invert every third decision.
  int decisions = 0;

  always @(posedge clk) begin
    logic positive;
    if (!lat_en) begin
      decisions = 0;
    end else begin
      positive = int'(bank_code) > zvs_code(int'(bank_trim));
      if (decisions < BIAS_CYCLES)
        positive = 1'b0;
      else if (noise_phase >= 0 && decisions % 3 == noise_phase)
        positive = ~positive;
      decisions++;
      dec <= #(DECIDE) positive;
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      fails++;
      if (fails <= SHOWN_FAILS)
        $display("FAIL %s: zvs at trim 1 %0d slope %0d noise %0d ovr_en %0d code %0d trim %0d lat_en %b done %b",
                 what, zvs_trim1, slope, noise_phase, ovr_en, code, trim, lat_en, done);
    end
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  // start at a falling edge, then check lat_en and done after every rising edge up to done
  task automatic calibrate();
    bit lat_en_ok = 1'b1;
    bit done_ok = 1'b1;
    @(negedge clk) start = 1'b1;
    for (int edge_count = 1; edge_count <= DONE_EDGE; edge_count++) begin
      @(negedge clk);
      if (edge_count == 1) start = 1'b0;
      if (edge_count < SYNC_EDGES) begin
        lat_en_ok &= !lat_en;
      end else if (edge_count < DONE_EDGE) begin
        lat_en_ok &= lat_en;
        done_ok &= !done;
      end else begin
        lat_en_ok &= !lat_en;
        done_ok &= done;
      end
    end
    check(lat_en_ok, "lat_en high from the third edge after start until done");
    check(done_ok, "done low during the search and high at its edge");
    check(int'(trim) == expected_trim(), "final trim");
    check(int'(code) == expected_code(), "final code");
  endtask

  int trims_seen[4];

  initial begin
    reset_pulse();
    check(code == 4'd8 && trim == 2'b01 && !done && !lat_en, "reset state");

    // search over zvs codes and trim slopes, clean and with each noise phase
    for (int n = -1; n < 3; n++) begin
      noise_phase = n;
      for (int s = 1; s <= 6; s++) begin
        for (int z = -6; z <= 19; z++) begin
          slope = s;
          zvs_trim1 = z;
          trims_seen[expected_trim()]++;
          reset_pulse();
          calibrate();
        end
      end
    end
    noise_phase = -1;
    for (int t = 0; t < 4; t++)
      check(trims_seen[t] > 0, $sformatf("a case ending at trim %0d", t));

    // override leaves the search result in place
    zvs_trim1 = 2;
    slope = 3;
    reset_pulse();
    calibrate();
    ovr_en = 1'b1;
    for (int k = 0; k < 64; k++) begin
      {ovr_trim, ovr_code} = k[5:0];
      #1000 check(code == k[3:0] && trim == k[5:4], "override code and trim");
    end
    ovr_en = 1'b0;
    #1000 check(code == 4'd5 && trim == 2'd2, "search result after override");

    // restart without reset
    zvs_trim1 = 11;
    slope = 4;
    calibrate();
    check(code == 4'd7 && trim == 2'd0, "second search");

    // reset asserted in the middle of a search, away from any clock edge
    zvs_trim1 = 5;
    @(negedge clk) start = 1'b1;
    repeat (20) @(negedge clk);
    start = 1'b0;
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check(code == 4'd8 && trim == 2'b01 && !done && !lat_en, "asynchronous reset");

    // release through the synchroniser
    // the logic leaves reset on the second rising edge after release, so a start raised
    // after the first edge raises lat_en on the fifth
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    for (int edge_count = 2; edge_count <= 5; edge_count++) begin
      @(negedge clk);
      check(lat_en == (edge_count == 5), $sformatf("lat_en at edge %0d after reset release", edge_count));
    end
    start = 1'b0;
    repeat (DONE_EDGE) @(negedge clk);
    check(done && code == 4'd5 && trim == 2'd1, "search after reset release");

    $display("fails = %0d", fails);
    $finish(0);
  end

endmodule
