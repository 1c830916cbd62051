module sar_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       short_in,
  output logic       hold,
  output logic       cmp_en,
  output logic       cmp_clk,
  output logic       done
);

  localparam int WAIT_CYCLES = 64;
  localparam int TRIAL_CYCLES = 3;

  typedef enum logic [1:0] {WAIT, TRIAL, RELEASED} state_t;

  logic [1:0] en_sync;
  logic       run;
  state_t     state;
  logic [5:0] count;
  logic [2:0] bit_index;
  logic [1:0] phase;

  // en is asynchronous: it clears everything at once and is released through two flops
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end

  assign run = en_sync[1];

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state     <= WAIT;
      count     <= '0;
      bit_index <= 3'd5;
      phase     <= '0;
      code      <= 6'b100000;
      short_in  <= 1'b1;
      hold      <= 1'b1;
      cmp_en    <= 1'b1;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
    end else if (run) begin
      case (state)
        WAIT: begin
          count <= count + 6'd1;
          if (count == 6'(WAIT_CYCLES - 1)) begin
            state <= TRIAL;
            phase <= '0;
          end
        end

        TRIAL: begin
          phase   <= phase + 2'd1;
          cmp_clk <= (phase == 2'(TRIAL_CYCLES - 2));
          if (phase == 2'(TRIAL_CYCLES - 1)) begin
            phase <= '0;

            // cmp high means the output is still positive, so the trial current is too large
            if (cmp) code[bit_index] <= 1'b0;

            if (bit_index == 3'd0) begin
              state    <= RELEASED;
              short_in <= 1'b0;
              hold     <= 1'b0;
              cmp_en   <= 1'b0;
              done     <= 1'b1;
            end else begin
              bit_index             <= bit_index - 3'd1;
              code[bit_index - 3'd1] <= 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
