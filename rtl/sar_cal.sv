module sar_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic [5:0] code,
  output logic [5:0] dcode,
  output logic       short_in,
  output logic       hold,
  output logic       cmp_en,
  output logic       cmp_sig,
  output logic       cmp_det,
  output logic       ota_rst,
  output logic       cmp_clk,
  output logic       done,
  output logic       overrange
);

  localparam int WAIT_CLOCKS = 64;
  localparam int TRIAL_CLOCKS = 3;
  localparam int DET_TRIAL_CLOCKS = 5;
  localparam int DET_RESET_CLOCKS = 3;

  typedef enum logic [1:0] {WAIT, STAGE, DETECT, RELEASED} state_t;

  logic [1:0] en_sync;
  logic       run;
  state_t     state;
  logic [5:0] count;
  logic [2:0] bit_index;
  logic [5:0] dcode_final;

  // en is asynchronous: it clears everything at once and is released through two flops
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end

  assign run = en_sync[1];
  assign dcode_final = {dcode[5:1], ~cmp};

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state     <= WAIT;
      count     <= '0;
      bit_index <= 3'd5;
      code      <= 6'b100000;
      dcode     <= 6'b100000;
      short_in  <= 1'b1;
      hold      <= 1'b1;
      cmp_en    <= 1'b1;
      cmp_sig   <= 1'b1;
      cmp_det   <= 1'b0;
      ota_rst   <= 1'b0;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
      overrange <= 1'b0;
    end else if (run) begin
      case (state)
        WAIT: begin
          count <= count + 6'd1;
          if (count == 6'(WAIT_CLOCKS - 1)) begin
            state <= STAGE;
            count <= '0;
          end
        end

        // count is the phase of the trial from here on
        STAGE: begin
          count   <= count + 6'd1;
          cmp_clk <= (count == 6'(TRIAL_CLOCKS - 2));
          if (count == 6'(TRIAL_CLOCKS - 1)) begin
            count <= '0;

            // the bit was set when the trial began, and cmp high means the trial current is too large;
            // the decision is written as ~cmp so that an unknown cmp leaves an unknown bit
            code[bit_index] <= ~cmp;

            if (bit_index == 3'd0) begin
              state     <= DETECT;
              bit_index <= 3'd5;
              cmp_sig   <= 1'b0;
              cmp_det   <= 1'b1;

              // the ota's output meets outn only in the detector search, so its current never
              // loads the stage output while the stage is trimmed
              ota_rst   <= 1'b1;
            end else begin
              bit_index              <= bit_index - 3'd1;
              code[bit_index - 3'd1] <= 1'b1;
            end
          end
        end

        DETECT: begin
          count   <= count + 6'd1;
          cmp_clk <= (count == 6'(DET_TRIAL_CLOCKS - 2));
          ota_rst <= (count < 6'(DET_RESET_CLOCKS - 1));

          // the comparator's inputs are let go while it fires, so that its kickback lands alike on the two
          // hold capacitors instead of on the ota's output alone
          cmp_det <= (count != 6'(DET_TRIAL_CLOCKS - 2));
          if (count == 6'(DET_TRIAL_CLOCKS - 1)) begin
            count            <= '0;
            ota_rst          <= 1'b1;
            cmp_det          <= 1'b1;
            dcode[bit_index] <= ~cmp;

            if (bit_index == 3'd0) begin
              state     <= RELEASED;
              short_in  <= 1'b0;
              hold      <= 1'b0;
              cmp_en    <= 1'b0;
              cmp_det   <= 1'b0;
              ota_rst   <= 1'b0;
              done      <= 1'b1;

              // dcode's last bit is still on cmp at this edge
              overrange <= &code | ~|code | &dcode_final | ~|dcode_final;
            end else begin
              bit_index               <= bit_index - 3'd1;
              dcode[bit_index - 3'd1] <= 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
