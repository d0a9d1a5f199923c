module pa_cal #(
    parameter int unsigned WAIT_CYCLES = 8,
    parameter logic [3:0]  PROBE_CODE  = 4'd3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ovr_en,
    input  logic [3:0] ovr_code,
    input  logic [1:0] ovr_trim,
    input  logic       dec,
    output logic [3:0] code,
    output logic [1:0] trim,
    output logic       lat_en,
    output logic       done
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] WAIT   = 3'd1;
  localparam logic [2:0] TRIM   = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] FINISH = 3'd4;

  localparam int unsigned COUNT_BITS = $clog2(WAIT_CYCLES > 6 ? WAIT_CYCLES : 6);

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
  // the latch decides about 1 ns after the rising edge and holds dec, so dec is taken on
  // the falling edge, then passed to the rising edge by a second flop to keep the vote
  // logic off the half-period path
  logic dec_fall;
  logic dec_sample;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) dec_fall <= 1'b0;
    else          dec_fall <= dec;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) dec_sample <= 1'b0;
    else          dec_sample <= dec_fall;

  // successive approximation, first on the load trim, then on C1
  // each trial takes 6 cycles: 2 to settle, 3 dec samples, 1 to decide
  logic [COUNT_BITS-1:0] count;
  logic [2:0] state;
  logic [1:0] votes;
  logic [3:0] bit_sel;
  logic [1:0] trim_sar;
  logic [3:0] trial;
  logic [3:0] kept;
  logic [3:0] sar;
  logic       majority_high;

  assign majority_high = ({1'b0, votes} + {2'b00, dec_sample}) >= 3'd2;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state    <= IDLE;
      count    <= '0;
      votes    <= 2'd0;
      bit_sel  <= 4'b0010;
      trim_sar <= 2'b10;
      sar      <= 4'b1000;
      lat_en   <= 1'b0;
      done     <= 1'b0;
    end else if (start_edge) begin
      state    <= WAIT;
      count    <= '0;
      votes    <= 2'd0;
      bit_sel  <= 4'b0010;
      trim_sar <= 2'b10;
      sar      <= PROBE_CODE;
      lat_en   <= 1'b1;
      done     <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
            state <= TRIM;
            count <= '0;
          end
        end

        TRIM, SEARCH: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(3) || count == COUNT_BITS'(4))
            votes <= votes + {1'b0, dec_sample};
          if (count == COUNT_BITS'(5)) begin
            count <= '0;
            votes <= 2'd0;
            if (state == TRIM) begin
              trim_sar <= kept[1:0];
              if (bit_sel[0]) begin
                state   <= SEARCH;
                bit_sel <= 4'b1000;
                sar     <= 4'b1000;
              end else begin
                bit_sel <= bit_sel >> 1;
              end
            end else begin
              sar <= kept;
              if (bit_sel[0]) begin
                state  <= FINISH;
                lat_en <= 1'b0;
                done   <= 1'b1;
              end else begin
                bit_sel <= bit_sel >> 1;
              end
            end
          end
        end

        default: ;
      endcase
    end

  // trial word: clear the bit under test on "drain positive", set the next one
  assign trial = (state == TRIM) ? {2'b00, trim_sar} : sar;
  assign kept  = (majority_high ? (trial & ~bit_sel) : trial) | (bit_sel >> 1);

  // outputs and override
  // trim is the complement of its search register, so the drain's turn-on voltage
  // rises with the register in both passes
  assign code = ovr_en ? ovr_code : sar;
  assign trim = ovr_en ? ovr_trim : ~trim_sar;

endmodule
