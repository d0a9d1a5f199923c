module pa_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ovr_en,
    input  logic [3:0] ovr_code,
    input  logic       dec,
    output logic [3:0] code,
    output logic       lat_en,
    output logic       done
);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] WAIT   = 2'd1;
  localparam logic [1:0] TRIAL  = 2'd2;
  localparam logic [1:0] FINISH = 2'd3;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // start synchroniser and edge detect
  logic [2:0] start_sync;
  logic       start_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_sync <= 3'b000;
    else          start_sync <= {start_sync[1:0], start};

  assign start_edge = start_sync[1] & ~start_sync[2];

  // comparator sample
  logic dec_sample;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) dec_sample <= 1'b0;
    else          dec_sample <= dec;

  // successive approximation
  // each trial takes 6 cycles: 2 to settle, 3 dec samples, 1 to decide
  logic [1:0] state;
  logic [2:0] count;
  logic [1:0] votes;
  logic [3:0] bit_sel;
  logic [3:0] sar;
  logic       majority_high;

  assign majority_high = ({1'b0, votes} + {2'b00, dec_sample}) >= 3'd2;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state   <= IDLE;
      count   <= 3'd0;
      votes   <= 2'd0;
      bit_sel <= 4'b1000;
      sar     <= 4'b1000;
      lat_en  <= 1'b0;
      done    <= 1'b0;
    end else if (start_edge) begin
      state   <= WAIT;
      count   <= 3'd0;
      votes   <= 2'd0;
      bit_sel <= 4'b1000;
      sar     <= 4'b1000;
      lat_en  <= 1'b1;
      done    <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          count <= count + 3'd1;
          if (count == 3'd7) begin
            state <= TRIAL;
            count <= 3'd0;
          end
        end

        TRIAL: begin
          count <= count + 3'd1;
          if (count == 3'd3 || count == 3'd4)
            votes <= votes + {1'b0, dec_sample};
          if (count == 3'd5) begin
            count <= 3'd0;
            votes <= 2'd0;
            if (bit_sel[0]) begin
              sar    <= majority_high ? (sar & ~bit_sel) : sar;
              state  <= FINISH;
              lat_en <= 1'b0;
              done   <= 1'b1;
            end else begin
              sar     <= (majority_high ? (sar & ~bit_sel) : sar) | (bit_sel >> 1);
              bit_sel <= bit_sel >> 1;
            end
          end
        end

        default: ;
      endcase
    end

  // override
  assign code = ovr_en ? ovr_code : sar;

endmodule
