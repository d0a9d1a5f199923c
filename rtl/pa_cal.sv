module pa_cal #(
    parameter int unsigned WAIT_CYCLES = 8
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
  localparam logic [2:0] MOVE   = 3'd2;
  localparam logic [2:0] TRIAL  = 3'd3;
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
  // dec is taken on the rising edge after the hold, not on the falling edge, because a 1 mV
  // input takes 2.3 ns to resolve at ss_cold. the latch keeps dec until its next hold.
  logic dec_sample;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) dec_sample <= 1'b0;
    else          dec_sample <= dec;

  // trial step
  // a trial takes 6 cycles. the next bit is set on count 4 and the tested bit cleared on
  // count 5, so the bank never passes below both trial words. the holds that vote fall on
  // counts 1 to 3, at least 2 periods after the last change of the bank.
  logic [COUNT_BITS-1:0] count;
  logic [2:0] state;
  logic [1:0] votes;
  logic [3:0] bit_sel;
  logic [3:0] code_reg;
  logic [1:0] trim_reg;
  logic [1:0] target_trim;
  logic [3:0] decided;
  logic       majority_high;
  logic       crossing;

  assign majority_high = ({1'b0, votes} + {2'b00, dec_sample}) >= 3'd2;
  assign decided       = majority_high ? (code_reg & ~bit_sel) : code_reg;

  // a SAR ends at 0 only when every trial read the drain positive and at 15 only when every
  // trial read it negative, so the final code alone tells whether the crossing was found
  assign crossing = decided != 4'd0 && decided != 4'd15;

  // search order over the trims
  // trim 0 first. a SAR ending at 0 moves on to trim 2, and from there to trim 3 on 0 again or
  // to trim 1 otherwise. a crossing found at trim 2 is saved and restored if trim 1 has none.
  logic       searching;
  logic       restore;
  logic [1:0] next_trim;

  logic       saved_valid;
  logic [1:0] saved_trim;
  logic [3:0] saved_code;

  logic       finishing;
  logic [3:0] move_word;

  always_comb begin
    searching = 1'b0;
    next_trim = trim_reg;
    case (trim_reg)
      2'd0: begin
        searching = decided == 4'd0;
        next_trim = 2'd2;
      end
      2'd2: begin
        searching = 1'b1;
        next_trim = (decided == 4'd0) ? 2'd3 : 2'd1;
      end
      default: ;
    endcase
  end

  assign restore   = !searching && !crossing && saved_valid;
  assign move_word = finishing ? saved_code : 4'b1000;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      count       <= '0;
      votes       <= 2'd0;
      bit_sel     <= 4'b1000;
      code_reg    <= 4'b1000;
      trim_reg    <= 2'd1;
      target_trim <= 2'd1;
      saved_valid <= 1'b0;
      saved_trim  <= 2'd0;
      saved_code  <= 4'd0;
      finishing   <= 1'b0;
      lat_en      <= 1'b0;
      done        <= 1'b0;
    end else if (start_edge) begin
      state       <= WAIT;
      count       <= '0;
      votes       <= 2'd0;
      bit_sel     <= 4'b1000;
      target_trim <= 2'd0;
      saved_valid <= 1'b0;
      finishing   <= 1'b0;
      lat_en      <= 1'b1;
      done        <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
            state <= MOVE;
            count <= '0;
          end
        end

        // code first, make before break, then the trim
        // the trim follows the code so that no cycle holds a new trim with the last SAR's
        // code (0 after an all-positive SAR, the highest peak at any trim), and a step that
        // flips both trim bits clears a bit first, so it passes through a smaller Cm
        MOVE: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(0)) begin
            code_reg <= code_reg | move_word;
          end else if (count == COUNT_BITS'(1)) begin
            code_reg <= move_word;
          end else if ((trim_reg ^ target_trim) == 2'b11) begin
            trim_reg <= {1'b0, trim_reg[1] ? trim_reg[0] : ~trim_reg[0]};
          end else begin
            trim_reg <= target_trim;
            count    <= '0;
            if (finishing) begin
              state  <= FINISH;
              lat_en <= 1'b0;
              done   <= 1'b1;
            end else begin
              state   <= TRIAL;
              bit_sel <= 4'b1000;
            end
          end
        end

        TRIAL: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(3) || count == COUNT_BITS'(4))
            votes <= votes + {1'b0, dec_sample};
          if (count == COUNT_BITS'(4))
            code_reg <= code_reg | (bit_sel >> 1);
          if (count == COUNT_BITS'(5)) begin
            count <= '0;
            votes <= 2'd0;
            if (!bit_sel[0]) begin
              code_reg <= decided;
              bit_sel  <= bit_sel >> 1;
            end else begin
              // end of a SAR
              if (crossing) begin
                saved_valid <= 1'b1;
                saved_trim  <= trim_reg;
                saved_code  <= decided;
              end
              if (searching) begin
                state       <= MOVE;
                target_trim <= next_trim;
              end else if (restore) begin
                state       <= MOVE;
                target_trim <= saved_trim;
                finishing   <= 1'b1;
              end else begin
                state    <= FINISH;
                code_reg <= decided;
                lat_en   <= 1'b0;
                done     <= 1'b1;
              end
            end
          end
        end

        default: ;
      endcase
    end

  // outputs and override
  assign code = ovr_en ? ovr_code : code_reg;
  assign trim = ovr_en ? ovr_trim : trim_reg;

endmodule
