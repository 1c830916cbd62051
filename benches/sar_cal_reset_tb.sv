`timescale 1ns / 1ps

module sar_cal_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int OUTPUTS = 21;
  localparam int DONE_EDGE = 114;
  localparam int AFTER_DONE = 4;

  logic                 clk = 1'b0;
  logic                 en;
  logic                 cmp;
  logic [OUTPUTS - 1:0] running;
  logic [OUTPUTS - 1:0] stopped;
  int                   seed = 3571;
  int                   cleared_running;
  int                   cleared_stopped;
  int                   started_running = 0;
  int                   started_stopped = 0;

  // the comparator's latch is unknown at power-up, so cmp stays x until the first firing
  sar_cal clock_running (
    .clk       (clk),
    .en        (en),
    .cmp       (cmp),
    .code      (running[5:0]),
    .dcode     (running[11:6]),
    .short_in  (running[12]),
    .hold      (running[13]),
    .cmp_en    (running[14]),
    .cmp_sig   (running[15]),
    .cmp_det   (running[16]),
    .ota_rst   (running[17]),
    .cmp_clk   (running[18]),
    .done      (running[19]),
    .overrange (running[20])
  );

  sar_cal clock_stopped (
    .clk       (1'b0),
    .en        (en),
    .cmp       (cmp),
    .code      (stopped[5:0]),
    .dcode     (stopped[11:6]),
    .short_in  (stopped[12]),
    .hold      (stopped[13]),
    .cmp_en    (stopped[14]),
    .cmp_sig   (stopped[15]),
    .cmp_det   (stopped[16]),
    .ota_rst   (stopped[17]),
    .cmp_clk   (stopped[18]),
    .done      (stopped[19]),
    .overrange (stopped[20])
  );

  always #(PERIOD / 2) clk = ~clk;

  // known decisions from the first firing on, 3 ns after cmp_clk rises
  always @(posedge running[18])
    cmp <= #3 $unsigned($random(seed)) % 2;

  function automatic int unknown_bits(input logic [OUTPUTS - 1:0] outputs);
    int count;
    count = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic show(input string name, input logic [OUTPUTS - 1:0] outputs);
    $display({"%s: code %b, dcode %b, short_in %b, hold %b, cmp_en %b, cmp_sig %b, cmp_det %b, ota_rst %b, ",
              "cmp_clk %b, done %b, overrange %b, %0d bits unknown"},
             name, outputs[5:0], outputs[11:6], outputs[12], outputs[13], outputs[14], outputs[15],
             outputs[16], outputs[17], outputs[18], outputs[19], outputs[20], unknown_bits(outputs));
  endtask

  // en leaves x for low at time 0 after a #0, so that every flop's process already waits on its
  // edge; the clock's first rising edge comes 10 ns later
  initial begin
    cmp = 1'bx;
    #0 en = 1'b0;
    #(10 * PERIOD);
    show("en low, clock running", running);
    show("en low, clock stopped", stopped);
    cleared_running = unknown_bits(running);
    cleared_stopped = unknown_bits(stopped);

    // en rises between clock edges with cmp still unknown, and every edge through done is counted
    #3.7 en = 1'b1;
    #0.001;
    started_running += unknown_bits(running);
    started_stopped += unknown_bits(stopped);
    repeat (DONE_EDGE + AFTER_DONE) begin
      @(posedge clk);
      #1;
      started_running += unknown_bits(running);
      started_stopped += unknown_bits(stopped);
    end
    show("en high, clock running", running);
    show("en high, clock stopped", stopped);

    $display("unknown bits with en low: %0d clock running, %0d clock stopped", cleared_running, cleared_stopped);
    $display("unknown bits summed over %0d clock edges with en high: %0d clock running, %0d clock stopped",
             DONE_EDGE + AFTER_DONE, started_running, started_stopped);
    $display("unknown_outputs = %0d", cleared_running + cleared_stopped + started_running + started_stopped);
    $finish(0);
  end

endmodule
