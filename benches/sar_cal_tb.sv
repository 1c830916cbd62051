`timescale 1ns / 1ps

module sar_cal_tb;

  localparam real PERIOD = 20.0;
  localparam int BITS = 6;
  localparam int SYNC_CLOCKS = 2;
  localparam int WAIT_CLOCKS = 64;
  localparam int TRIAL_CLOCKS = 3;
  localparam int TRIAL_EDGE = SYNC_CLOCKS + WAIT_CLOCKS;
  localparam int DONE_EDGE = TRIAL_EDGE + TRIAL_CLOCKS * BITS;
  localparam int NO_DROP = -1;
  localparam int REPORTED = 20;
  localparam real TIME_LIMIT = 50.0e6;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic [5:0] code;
  logic       short_in;
  logic       hold;
  logic       cmp_en;
  logic       cmp_clk;
  logic       done;

  sar_cal dut (
    .clk      (clk),
    .en       (en),
    .cmp      (cmp),
    .code     (code),
    .short_in (short_in),
    .hold     (hold),
    .cmp_en   (cmp_en),
    .cmp_clk  (cmp_clk),
    .done     (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  int         seed = 7919;
  int         delay_seed = 104729;
  int         failures = 0;
  int         calibrations = 0;
  int         checks = 0;
  int         firings;
  string      setting = "start";
  logic [1:0] range_bits;
  real        step_mv;
  real        gain;
  real        vos_mv;
  real        cmp_offset_mv;
  real        unit_weight [0:62];
  real        trim_lsb [0:63];
  real        code_time = 0.0;

  function automatic int draw(input int span);
    return $unsigned($random(seed)) % span;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * draw(1000001) / 1000000.0;
  endfunction

  // chain output against the comparator's own offset
  function automatic bit positive(input logic [5:0] value);
    return gain * (vos_mv + step_mv * trim_lsb[value]) > cmp_offset_mv;
  endfunction

  // the dac is monotonic, so the search must end on the largest code that reads low
  function automatic logic [5:0] expected_code();
    logic [5:0] result;
    result = 6'd0;
    for (int value = 0; value < 64; value++)
      if (!positive(value[5:0])) result = value[5:0];
    return result;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED)
      $display("fail at %0.3f ns, %s: %s", $realtime, setting, message);
  endtask

  function automatic string moment(input int edge_count, input string when);
    if (when.len() > 0) return when;
    return $sformatf("%0d clocks after en rose", edge_count);
  endfunction

  task automatic compare_bit(input string name, input logic actual, input logic wanted,
                             input int edge_count, input string when);
    if (actual !== wanted)
      fail($sformatf("%s %b, expected %b, %s", name, actual, wanted, moment(edge_count, when)));
  endtask

  // outputs after the given number of clock edges since en rose, for a search that ends on final_code;
  // an empty when is worded from the edge count only on a failure
  task automatic expect_outputs(input int edge_count, input logic [5:0] final_code, input string when);
    int         decided;
    logic [5:0] want_code;
    logic       want_pulse;
    logic       want_done;

    checks++;
    decided = edge_count < TRIAL_EDGE ? 0 : (edge_count - TRIAL_EDGE) / TRIAL_CLOCKS;
    if (decided > BITS) decided = BITS;
    want_code = (final_code & ~(6'b111111 >> decided)) | (6'b100000 >> decided);
    want_pulse = edge_count >= TRIAL_EDGE && edge_count < DONE_EDGE
                 && (edge_count - TRIAL_EDGE) % TRIAL_CLOCKS == TRIAL_CLOCKS - 1;
    want_done = edge_count >= DONE_EDGE;

    // one compare of every output, then the signals one by one only where it fails
    if ({code, short_in, hold, cmp_en, cmp_clk, done}
        !== {want_code, !want_done, !want_done, !want_done, want_pulse, want_done}) begin
      if (code !== want_code)
        fail($sformatf("code %b, expected %b, %s", code, want_code, moment(edge_count, when)));
      compare_bit("short_in", short_in, !want_done, edge_count, when);
      compare_bit("hold", hold, !want_done, edge_count, when);
      compare_bit("cmp_en", cmp_en, !want_done, edge_count, when);
      compare_bit("cmp_clk", cmp_clk, want_pulse, edge_count, when);
      compare_bit("done", done, want_done, edge_count, when);
    end
  endtask

  // comparator with sr latch: fires on cmp_clk and holds its decision until the next firing.
  // the decision arrives 0.529 to 16.529 ns later, so it never lands on a clock edge
  always @(code) code_time = $realtime;

  always @(posedge cmp_clk) begin : comparator
    real fired;
    logic decision;

    fired = $realtime;
    firings++;
    #0.001;
    if (!(en && cmp_en && short_in && hold))
      fail("the comparator fired outside calibration");
    if (code_time > fired - PERIOD)
      fail($sformatf("the comparator fired %0.3f ns after the code changed", fired - code_time));
    decision = positive(code);
    cmp <= #(0.529 + $unsigned($random(delay_seed)) % 17) decision;
  end

  // en moves 0.37 ns plus whole nanoseconds after a check or after its own last move, so never on a clock edge
  task automatic drop_en();
    en = 1'b0;
    #0.001 expect_outputs(0, 6'd0, "at once after en fell");
  endtask

  task automatic stay_low(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1 expect_outputs(0, 6'd0, "while en is low");
    end
    #(0.37 + draw(17));
  endtask

  task automatic calibrate(input real offset_mv, input int drop_edge);
    logic [5:0] want;
    int         edge_count;

    vos_mv = offset_mv;
    setting = $sformatf("range %b, gain %0.1f, vos %0.4f mV, comparator offset %0.2f mV",
                        range_bits, gain, vos_mv, cmp_offset_mv);
    want = expected_code();
    firings = 0;
    calibrations++;

    en = 1'b1;
    #0.001 expect_outputs(0, want, "as en rose");
    edge_count = 0;
    while (edge_count != drop_edge && edge_count < DONE_EDGE + 3) begin
      edge_count++;
      @(posedge clk);
      #1 expect_outputs(edge_count, want, "");
    end

    if (edge_count != drop_edge) begin
      if (code !== want)
        fail($sformatf("calibration ended on code %b, expected %b", code, want));
      if (firings != BITS)
        fail($sformatf("the comparator fired %0d times, expected %0d", firings, BITS));
    end
    #(edge_count == 0 ? 0.37 : 0.37 + draw(17)) drop_en();
  endtask

  task automatic run(input real offset_mv);
    calibrate(offset_mv, NO_DROP);
    stay_low(draw(3));
  endtask

  task automatic set_analog(input int range_setting, input real chain_gain, input real offset_mv);
    range_bits = range_setting[1:0];
    step_mv = 0.5 * (range_setting + 1) * 15.0 / 63.0;
    gain = chain_gain;
    cmp_offset_mv = offset_mv;
  endtask

  function automatic real bias();
    return cmp_offset_mv / gain;
  endfunction

  function automatic real full_scale();
    return 31.5 * step_mv;
  endfunction

  task automatic beyond(input real multiple);
    run(bias() - multiple * full_scale());
    run(bias() + multiple * full_scale());
  endtask

  // a fiftieth of a step either side of the threshold of a code
  task automatic either_side(input int value);
    run(bias() - step_mv * (trim_lsb[value] + 0.02));
    run(bias() - step_mv * (trim_lsb[value] - 0.02));
  endtask

  // offsets across and beyond the trim range of the present setting
  task automatic sweep();
    run(-50.0);
    run(50.0);
    beyond(3.0);
    beyond(1.5);
    beyond(1.1);

    // midway between thresholds, so each code is the answer once, then every code reading high
    for (int value = 0; value < 63; value++)
      run(bias() - step_mv * (trim_lsb[value] + trim_lsb[value + 1]) / 2.0);
    run(bias() - step_mv * (trim_lsb[63] + 0.5));
    run(bias() - step_mv * (trim_lsb[0] - 0.5));

    either_side(1);
    either_side(16);
    either_side(31);
    either_side(32);
    either_side(33);
    either_side(48);
    either_side(63);

    repeat (12) run(bias() + uniform(-1.3, 1.3) * full_scale());
  endtask

  // en dropped in the synchroniser, the wait, every trial clock and after done, then a full calibration
  task automatic drops();
    for (int drop_edge = 0; drop_edge <= DONE_EDGE + 3; drop_edge++)
      if (drop_edge <= 4 || drop_edge == 30 || drop_edge >= TRIAL_EDGE - 2) begin
        calibrate(uniform(-1.2, 1.2) * full_scale(), drop_edge);
        stay_low(draw(4));
        calibrate(uniform(-1.2, 1.2) * full_scale(), NO_DROP);
        stay_low(1 + draw(3));
      end
  endtask

  function automatic real cmp_offset_choice(input int index);
    case (index)
      0: return -1.5;
      1: return -0.5;
      2: return 0.0;
      3: return 0.6;
      default: return 1.4;
    endcase
  endfunction

  initial begin : watchdog
    #(TIME_LIMIT);
    $display("the bench did not finish within %0.1f ms of simulated time", TIME_LIMIT / 1.0e6);
    $fatal(1);
  end

  initial begin
    en = 1'b0;
    cmp = draw(2);

    // dac of 63 binary-weighted units, each within 0.4 percent of nominal
    for (int unit = 0; unit < 63; unit++)
      unit_weight[unit] = 1.0 + uniform(-0.004, 0.004);
    for (int value = 0; value < 64; value++) begin
      trim_lsb[value] = 0.0;
      for (int position = 0; position < BITS; position++)
        for (int unit = (1 << position) - 1; unit < (2 << position) - 1; unit++)
          trim_lsb[value] += (value[position] ? 0.5 : -0.5) * unit_weight[unit];
    end
    for (int value = 0; value < 63; value++)
      if (trim_lsb[value + 1] <= trim_lsb[value])
        fail($sformatf("the trim model is not monotonic at code %0d", value));

    stay_low(3);

    for (int range_setting = 0; range_setting < 4; range_setting++)
      for (int gain_index = 0; gain_index < 2; gain_index++)
        for (int offset_index = 0; offset_index < 5; offset_index++) begin
          set_analog(range_setting, gain_index == 0 ? 10.0 : 6.0, cmp_offset_choice(offset_index));
          sweep();
        end

    set_analog(1, 10.0, 0.6);
    drops();
    set_analog(3, 6.0, -1.5);
    drops();

    $display("%0d calibrations started, outputs checked %0d times", calibrations, checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
