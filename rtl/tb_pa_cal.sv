`timescale 1ps/1ps

module tb_pa_cal;

  localparam int PERIOD = 6557;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       ovr_en = 1'b0;
  logic [3:0] ovr_code = 4'd0;
  logic       dec;
  logic [3:0] code;
  logic       lat_en;
  logic       done;

  int zvs_code = 0;
  bit noisy = 1'b0;
  int cycle = 0;
  int fails = 0;

  pa_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  // drain model: dec is 1 when the applied code is above the zvs code
  // in noisy runs every third cycle reads the wrong sign, so one of each three samples is wrong
  assign #200 dec = (int'(code) > zvs_code) ^ (noisy && (cycle % 3 == 0));

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      fails++;
      $display("FAIL %s: zvs %0d noisy %0d ovr_en %0d code %0d lat_en %b done %b",
               what, zvs_code, noisy, ovr_en, code, lat_en, done);
    end
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  task automatic calibrate();
    int cycles;
    @(negedge clk) start = 1'b1;
    cycles = 0;
    while (done && cycles < 8) begin
      @(negedge clk);
      cycles++;
    end
    check(!done, "done cleared by start");
    cycles = 0;
    while (!done && cycles < 100) begin
      @(negedge clk);
      cycles++;
      if (cycles == 4) check(lat_en, "lat_en high during the search");
    end
    start = 1'b0;
    check(done, "done within 100 cycles");
    check(!lat_en, "lat_en low at done");
  endtask

  initial begin
    reset_pulse();
    check(code == 4'd8 && !done && !lat_en, "reset state");

    // search
    for (int n = 0; n < 2; n++) begin
      noisy = n[0];
      for (int z = 0; z < 16; z++) begin
        zvs_code = z;
        reset_pulse();
        calibrate();
        check(code == z[3:0], "final code");
      end
    end
    noisy = 1'b0;

    // override leaves the search result in place
    zvs_code = 5;
    reset_pulse();
    calibrate();
    ovr_en = 1'b1;
    for (int k = 0; k < 16; k++) begin
      ovr_code = k[3:0];
      #1000 check(code == k[3:0], "override code");
    end
    ovr_en = 1'b0;
    #1000 check(code == 4'd5, "search result after override");

    // restart on a new start
    zvs_code = 10;
    calibrate();
    check(code == 4'd10, "second search");

    $display("fails = %0d", fails);
    $finish(0);
  end

endmodule
