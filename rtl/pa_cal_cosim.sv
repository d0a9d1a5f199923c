`timescale 1ps/1ps

// d_cosim wrapper: ngspice maps its first listed node to the vector's top bit
module pa_cal_cosim (
    input  wire [10:0] inputs,
    output wire [7:0]  outputs
);

  pa_cal cal (
      .clk     (inputs[10]),
      .rst_n   (inputs[9]),
      .start   (inputs[8]),
      .ovr_en  (inputs[7]),
      .ovr_code(inputs[6:3]),
      .ovr_trim(inputs[2:1]),
      .dec     (inputs[0]),
      .code    (outputs[7:4]),
      .trim    (outputs[3:2]),
      .lat_en  (outputs[1]),
      .done    (outputs[0])
  );

endmodule
