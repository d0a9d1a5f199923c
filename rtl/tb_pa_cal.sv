`timescale 1ps/1ps

module tb_pa_cal;

  localparam int PERIOD = 6557;

  // drain and latch model
  // the bank and trim take 1.5 periods to settle after a step, modelled as a transport delay
  localparam int BANK_SETTLE = 3 * PERIOD / 2;
  localparam int HOLD_KEEP   = 40;
  localparam int BIAS_CYCLES = 6;

  // crossing tables swept
  localparam int LOWEST  = -2;
  localparam int HIGHEST = 17;

  // sequence limits, counted in rising edges from start
  localparam int SYNC_EDGES = 3;
  localparam int MOST_EDGES = 100;

  // a code held this long can be voted on, so it ends a step
  localparam int STEP_HELD = BANK_SETTLE + PERIOD;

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

  // largest code at which the drain is negative at turn-on, at each trim
  int crossings[4] = '{-3, 5, 13, 21};
  int decide = 1000;
  int noise_phase = -1;
  int fails = 0;
  int shortest = 1000;
  int longest = 0;

  pa_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // latch decision times swept, up to most of a period
  function automatic int decide_time(input int index);
    case (index % 5)
      0: return 100;
      1: return 1000;
      2: return 2400;
      3: return 4000;
      default: return 5500;
    endcase
  endfunction

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      fails++;
      if (fails <= SHOWN_FAILS)
        $display("FAIL %s: crossings %0d %0d %0d %0d decide %0d noise %0d ovr_en %0d code %0d trim %0d lat_en %b done %b",
                 what, crossings[0], crossings[1], crossings[2], crossings[3], decide, noise_phase,
                 ovr_en, code, trim, lat_en, done);
    end
  endtask

  // expected result
  // a full SAR at each trim, then the lowest trim with a crossing inside the bank
  task automatic sar_at(input int trim_value, output int word, output bit valid);
    bit negative_seen = 1'b0;
    bit positive_seen = 1'b0;
    word = 0;
    for (int b = 3; b >= 0; b--) begin
      int trial = word + (1 << b);
      if (trial > crossings[trim_value]) begin
        positive_seen = 1'b1;
      end else begin
        negative_seen = 1'b1;
        word = trial;
      end
    end
    valid = negative_seen && positive_seen && word >= 1 && word <= 14;
  endtask

  task automatic expected(output int trim_value, output int word);
    int words[4];
    bit valid[4];
    for (int t = 0; t < 4; t++)
      sar_at(t, words[t], valid[t]);
    for (int t = 0; t < 4; t++)
      if (valid[t]) begin
        trim_value = t;
        word = words[t];
        return;
      end

    // no crossing at any trim: where the search order stops
    if (words[0] == 15)      trim_value = 0;
    else if (words[2] == 0)  trim_value = 3;
    else                     trim_value = 1;
    word = words[trim_value];
  endtask

  // bank as seen by the drain
  logic [3:0] bank_code = 4'd8;
  logic [1:0] bank_trim = 2'd1;

  always @(code or trim) begin
    bank_code <= #(BANK_SETTLE) code;
    bank_trim <= #(BANK_SETTLE) trim;
  end

  // latch
  // each rising edge with lat_en high takes one hold, whose decision reaches dec after the
  // decision time. from HOLD_KEEP after the edge until then, dec shows the opposite of the
  // coming decision, the worst case for a sample taken too early. the first BIAS_CYCLES
  // decisions after lat_en rises read 0 because the sense bias is still settling, and noisy
  // runs invert every third one.
  int decisions = 0;

  always @(posedge clk) begin
    logic positive;
    if (!lat_en) begin
      decisions = 0;
    end else begin
      positive = int'(bank_code) > crossings[bank_trim];
      if (decisions < BIAS_CYCLES)
        positive = 1'b0;
      else if (noise_phase >= 0 && decisions % 3 == noise_phase)
        positive = ~positive;
      decisions++;
      dec <= #(HOLD_KEEP) ~positive;
      dec <= #(decide) positive;
    end
  end

  // monitors, armed for each calibration
  bit         watching = 1'b0;
  int         edges = 0;
  int         code_edge = -1;
  int         trim_edge = -1;
  logic [3:0] last_code;
  time        last_change;
  int         step_from;
  int         step_low;

  always @(posedge clk) edges++;

  // a step runs from one held code to the next, and the codes passed on the way must not
  // be lower than both
  task automatic end_step(input int word);
    check(step_low >= (step_from < word ? step_from : word), "bank code below both ends of a step");
    step_from = word;
    step_low = 16;
  endtask

  always @(code)
    if (watching) begin
      check((last_code & ~code) == 4'd0 || (code & ~last_code) == 4'd0,
            "code bits set and cleared on one edge");
      if ($time - last_change >= STEP_HELD)
        end_step(int'(last_code));
      else if (int'(last_code) < step_low)
        step_low = int'(last_code);
      last_code = code;
      last_change = $time;
      code_edge = edges;
      check(code_edge != trim_edge, "trim and code changed on one edge");
    end

  logic [1:0] last_trim;
  int         final_code;

  always @(trim)
    if (watching) begin
      trim_edge = edges;
      check(code_edge != trim_edge, "trim and code changed on one edge");
      check((last_trim ^ trim) != 2'b11, "both trim bits flipped on one edge");
      check(code == 4'd8 || int'(code) == final_code, "trim moved with a code other than 8 or the result");
      last_trim = trim;
    end

  task automatic reset_pulse();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  // start at a falling edge, then check lat_en and done after every rising edge up to done
  task automatic calibrate();
    int edge_count;
    int trim_expected;
    int code_expected;
    bit lat_en_ok = 1'b1;
    bit done_ok = 1'b1;

    expected(trim_expected, code_expected);
    final_code = code_expected;
    last_code = code;
    last_trim = trim;
    last_change = 0;
    step_from = int'(code);
    step_low = 16;
    code_edge = -1;
    trim_edge = -1;
    watching = 1'b1;

    @(negedge clk) start = 1'b1;
    for (edge_count = 1; edge_count <= MOST_EDGES + 20; edge_count++) begin
      @(negedge clk);
      if (edge_count == 1) start = 1'b0;
      if (edge_count < SYNC_EDGES) begin
        lat_en_ok &= !lat_en;
      end else if (done) begin
        break;
      end else begin
        lat_en_ok &= lat_en;
      end
    end
    check(edge_count <= MOST_EDGES, $sformatf("done %0d edges after start", edge_count));
    if (edge_count < shortest) shortest = edge_count;
    if (edge_count > longest) longest = edge_count;
    lat_en_ok &= !lat_en;

    repeat (3) begin
      @(negedge clk);
      done_ok &= done;
      lat_en_ok &= !lat_en;
    end
    end_step(int'(code));
    watching = 1'b0;

    check(lat_en_ok, "lat_en high from the third edge after start until done");
    check(done_ok, "done held after the search");
    check(int'(trim) == trim_expected, $sformatf("final trim, expected %0d", trim_expected));
    check(int'(code) == code_expected, $sformatf("final code, expected %0d", code_expected));
  endtask

  int trims_seen[4];
  int tables = 0;

  initial begin
    reset_pulse();
    check(code == 4'd8 && trim == 2'b01 && !done && !lat_en, "reset state");

    // every rising table of crossings, clean and with each noise phase, each run starting
    // from the previous result
    for (int n = -1; n < 3; n++) begin
      noise_phase = n;
      reset_pulse();
      for (int c0 = LOWEST; c0 <= HIGHEST; c0++)
        for (int c1 = c0; c1 <= HIGHEST; c1++)
          for (int c2 = c1; c2 <= HIGHEST; c2++)
            for (int c3 = c2; c3 <= HIGHEST; c3++) begin
              int trim_expected;
              int code_expected;
              crossings = '{c0, c1, c2, c3};
              decide = decide_time(tables);
              tables++;
              expected(trim_expected, code_expected);
              trims_seen[trim_expected]++;
              calibrate();
            end
    end
    noise_phase = -1;
    decide = 2400;
    for (int t = 0; t < 4; t++)
      check(trims_seen[t] > 0, $sformatf("a case ending at trim %0d", t));

    // override leaves the search result in place
    // trim 0 has no crossing, trim 2 has one, and trim 1 is kept
    crossings = '{-3, 5, 13, 21};
    reset_pulse();
    calibrate();
    ovr_en = 1'b1;
    for (int k = 0; k < 64; k++) begin
      {ovr_trim, ovr_code} = k[5:0];
      #1000 check(code == k[3:0] && trim == k[5:4], "override code and trim");
    end
    ovr_en = 1'b0;
    #1000 check(code == 4'd5 && trim == 2'd1, "search result after override");

    // restart without reset
    // trim 1 has no crossing, so the result of trim 2 is restored
    crossings = '{-4, -1, 9, 20};
    calibrate();
    check(code == 4'd9 && trim == 2'd2, "second search");

    // reset asserted in the middle of a search, away from any clock edge
    crossings = '{-4, -4, -4, 6};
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
    repeat (MOST_EDGES) @(negedge clk);
    check(done && code == 4'd6 && trim == 2'd3, "search after reset release");

    $display("tables = %0d, start to done in %0d to %0d edges", tables, shortest, longest);
    $display("fails = %0d", fails);
    $finish(0);
  end

endmodule
