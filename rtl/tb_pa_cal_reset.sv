`timescale 1ps/1ps

module tb_pa_cal_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       ovr_en = 1'b0;
  logic [3:0] ovr_code = 4'd0;
  logic [1:0] ovr_trim = 2'd0;
  logic       dec = 1'b0;
  logic [3:0] code;
  logic [1:0] trim;
  logic       lat_en;
  logic       done;

  int reset_x = 0;

  pa_cal dut (.*);

  // clock held low, as when the carrier is off
  initial begin
    #1000 rst_n = 1'b0;
    #1000;
    for (int i = 0; i < 4; i++)
      if ($isunknown(code[i])) reset_x++;
    for (int i = 0; i < 2; i++)
      if ($isunknown(trim[i])) reset_x++;
    if ($isunknown(lat_en)) reset_x++;
    if ($isunknown(done)) reset_x++;
    if (code !== 4'd8 || trim !== 2'b01 || lat_en !== 1'b0 || done !== 1'b0)
      $display("reset state: code %b trim %b lat_en %b done %b", code, trim, lat_en, done);
    $display("reset_x = %0d", reset_x);
    $finish(0);
  end

endmodule
