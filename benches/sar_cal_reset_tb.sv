`timescale 1ns / 1ps

module sar_cal_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int OUTPUTS = 11;

  logic                 clk = 1'b0;
  logic                 en;
  logic                 cmp;
  logic [OUTPUTS - 1:0] running;
  logic [OUTPUTS - 1:0] stopped;

  // the comparator's latch is unknown at power-up, so cmp stays x
  sar_cal clock_running (
    .clk      (clk),
    .en       (en),
    .cmp      (cmp),
    .code     (running[5:0]),
    .short_in (running[6]),
    .hold     (running[7]),
    .cmp_en   (running[8]),
    .cmp_clk  (running[9]),
    .done     (running[10])
  );

  sar_cal clock_stopped (
    .clk      (1'b0),
    .en       (en),
    .cmp      (cmp),
    .code     (stopped[5:0]),
    .short_in (stopped[6]),
    .hold     (stopped[7]),
    .cmp_en   (stopped[8]),
    .cmp_clk  (stopped[9]),
    .done     (stopped[10])
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic int unknown_bits(input logic [OUTPUTS - 1:0] outputs);
    int count;
    count = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic show(input string name, input logic [OUTPUTS - 1:0] outputs);
    $display("%s: code %b, short_in %b, hold %b, cmp_en %b, cmp_clk %b, done %b, %0d bits unknown",
             name, outputs[5:0], outputs[6], outputs[7], outputs[8], outputs[9], outputs[10],
             unknown_bits(outputs));
  endtask

  // en leaves x for low at time 0 after a #0, so that every flop's process already waits on its
  // edge; the clock's first rising edge comes 10 ns later
  initial begin
    #0 en = 1'b0;
    #(10 * PERIOD);
    show("clock running", running);
    show("clock stopped", stopped);
    $display("unknown_outputs = %0d", unknown_bits(running) + unknown_bits(stopped));
    $finish(0);
  end

endmodule
