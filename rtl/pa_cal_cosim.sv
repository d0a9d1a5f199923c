`timescale 1ps/1ps

// d_cosim wrapper: ngspice maps its first listed node to the vector's top bit
module pa_cal_cosim (
    input  wire [8:0] inputs,
    output wire [5:0] outputs
);

  pa_cal cal (
      .clk     (inputs[8]),
      .rst_n   (inputs[7]),
      .start   (inputs[6]),
      .ovr_en  (inputs[5]),
      .ovr_code(inputs[4:1]),
      .dec     (inputs[0]),
      .code    (outputs[5:2]),
      .lat_en  (outputs[1]),
      .done    (outputs[0])
  );

endmodule
