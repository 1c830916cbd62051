`timescale 1ns / 1ps

module sar_cal_tb;

  localparam real PERIOD = 20.0;
  localparam int BITS = 6;
  localparam int SYNC_CLOCKS = 2;
  localparam int WAIT_CLOCKS = 64;
  localparam int TRIAL_CLOCKS = 3;
  localparam int DET_TRIAL_CLOCKS = 5;
  localparam int DET_RESET_CLOCKS = 3;
  localparam int TRIAL_EDGE = SYNC_CLOCKS + WAIT_CLOCKS;
  localparam int DETECT_EDGE = TRIAL_EDGE + TRIAL_CLOCKS * BITS;
  localparam int DONE_EDGE = DETECT_EDGE + DET_TRIAL_CLOCKS * BITS;
  localparam int LAST_EDGE = DONE_EDGE + 3;
  localparam int NO_DROP = -1;
  localparam int PLANNED = 99;
  localparam int REPORTED = 20;
  localparam real TIME_LIMIT = 50.0e6;

  // outputs with en low: both codes 100000, short_in, hold, cmp_en and cmp_sig high
  localparam logic [20:0] CLEARED = 21'b0_0000_1111_100000_100000;

  // the two searches, as indices of the model's arrays
  localparam int STAGE = 0;
  localparam int DETECTOR = 1;
  localparam real DET_STEP_MV = 120.0 / 63.0;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic [5:0] code;
  logic [5:0] dcode;
  logic       short_in;
  logic       hold;
  logic       cmp_en;
  logic       cmp_sig;
  logic       cmp_det;
  logic       ota_rst;
  logic       cmp_clk;
  logic       done;
  logic       overrange;

  sar_cal dut (
    .clk       (clk),
    .en        (en),
    .cmp       (cmp),
    .code      (code),
    .dcode     (dcode),
    .short_in  (short_in),
    .hold      (hold),
    .cmp_en    (cmp_en),
    .cmp_sig   (cmp_sig),
    .cmp_det   (cmp_det),
    .ota_rst   (ota_rst),
    .cmp_clk   (cmp_clk),
    .done      (done),
    .overrange (overrange)
  );

  always #(PERIOD / 2) clk = ~clk;

  int         seed = 7919;
  int         delay_seed = 104729;
  int         failures = 0;
  int         calibrations = 0;
  int         checks = 0;
  int         beyond_checks = 0;
  int         inside_checks = 0;
  int         firings;
  logic [1:0] range_bits;
  real        cmp_offset_mv;
  real        step_mv [0:1];
  real        gain [0:1];
  real        offset_mv [0:1];
  real        unit_weight [0:1][0:62];
  real        trim_lsb [0:1][0:63];
  real        code_time = 0.0;
  real        dcode_time = 0.0;
  real        integrate_time = 0.0;
  real        planned_mv [0:1][0:PLANNED - 1];
  int         planned [0:1];

  function automatic int draw(input int span);
    return $unsigned($random(seed)) % span;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * draw(1000001) / 1000000.0;
  endfunction

  // the stage's chain output or the detector output after the preamp, against the comparator's own offset;
  // a set bit raises either output
  function automatic bit positive(input int trim, input logic [5:0] value);
    return gain[trim] * (offset_mv[trim] + step_mv[trim] * trim_lsb[trim][value]) > cmp_offset_mv;
  endfunction

  // both dacs are monotonic, so each search must end on the largest code that reads low.
  // the test of positive() is written out, because a call for every code of every calibration is slow
  function automatic logic [5:0] expected_code(input int trim);
    logic [5:0] result;

    result = 6'd0;
    for (int value = 0; value < 64; value++)
      if (gain[trim] * (offset_mv[trim] + step_mv[trim] * trim_lsb[trim][value]) <= cmp_offset_mv)
        result = value[5:0];
    return result;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real bias(input int trim);
    return cmp_offset_mv / gain[trim];
  endfunction

  function automatic real full_scale(input int trim);
    return 31.5 * step_mv[trim];
  endfunction

  // the setting is worded only on a failure, because formatting it for every calibration slows the bench
  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) begin
      if (calibrations == 0)
        $display("fail at %0.3f ns: %s", $realtime, message);
      else
        $display({"fail at %0.3f ns, range %b, gain %0.1f, vos %0.4f mV, preamp gain %0.1f, ",
                  "detector offset %0.4f mV, comparator offset %0.2f mV: %s"},
                 $realtime, range_bits, gain[STAGE], offset_mv[STAGE], gain[DETECTOR], offset_mv[DETECTOR],
                 cmp_offset_mv, message);
    end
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

  // the sequence, worked out once for every clock edge since en rose: the code bits already decided, the bit
  // on trial, and the single outputs in the order of the cosim vector
  // {done, cmp_clk, ota_rst, cmp_det, cmp_sig, cmp_en, hold, short_in}
  logic [5:0]  decided_mask [0:LAST_EDGE];
  logic [5:0]  trial_bit [0:LAST_EDGE];
  logic [5:0]  det_decided_mask [0:LAST_EDGE];
  logic [5:0]  det_trial_bit [0:LAST_EDGE];
  logic [7:0]  flags [0:LAST_EDGE];
  logic [20:0] expected [0:LAST_EDGE];

  wire  [20:0] outputs = {overrange, done, cmp_clk, ota_rst, cmp_det, cmp_sig, cmp_en, hold, short_in, dcode,
                          code};

  initial begin : expected_sequence
    int   decided;
    int   det_decided;
    int   det_phase;
    logic stage;
    logic detect;
    logic finished;
    logic pulse;

    for (int edge_count = 0; edge_count <= LAST_EDGE; edge_count++) begin
      decided = edge_count < TRIAL_EDGE ? 0 : (edge_count - TRIAL_EDGE) / TRIAL_CLOCKS;
      if (decided > BITS) decided = BITS;
      det_decided = edge_count < DETECT_EDGE ? 0 : (edge_count - DETECT_EDGE) / DET_TRIAL_CLOCKS;
      if (det_decided > BITS) det_decided = BITS;
      det_phase = edge_count < DETECT_EDGE ? 0 : (edge_count - DETECT_EDGE) % DET_TRIAL_CLOCKS;

      stage = edge_count < DETECT_EDGE;
      finished = edge_count >= DONE_EDGE;
      detect = !stage && !finished;
      pulse = (stage && edge_count >= TRIAL_EDGE
               && (edge_count - TRIAL_EDGE) % TRIAL_CLOCKS == TRIAL_CLOCKS - 1)
              || (detect && det_phase == DET_TRIAL_CLOCKS - 1);

      decided_mask[edge_count] = ~(6'b111111 >> decided);
      trial_bit[edge_count] = 6'b100000 >> decided;
      det_decided_mask[edge_count] = ~(6'b111111 >> det_decided);
      det_trial_bit[edge_count] = 6'b100000 >> det_decided;
      flags[edge_count] = {finished, pulse, detect && det_phase < DET_RESET_CLOCKS,
                           detect && det_phase != DET_TRIAL_CLOCKS - 1, stage,
                           !finished, !finished, !finished};
    end
  end

  // the outputs after every clock edge of a calibration whose searches end on final_code and final_dcode,
  // worked out before en rises so that each clock edge costs one compare
  task plan_outputs(input logic [5:0] final_code, input logic [5:0] final_dcode);
    logic over;

    over = final_code == 6'd0 || final_code == 6'd63 || final_dcode == 6'd0 || final_dcode == 6'd63;
    for (int edge_count = 0; edge_count <= LAST_EDGE; edge_count++)
      expected[edge_count] = {flags[edge_count][7] && over, flags[edge_count],
                              final_dcode & det_decided_mask[edge_count] | det_trial_bit[edge_count],
                              final_code & decided_mask[edge_count] | trial_bit[edge_count]};
  endtask

  // the signals one by one, once the compare of every output has failed
  task automatic explain(input logic [20:0] wanted, input int edge_count, input string when);
    if (code !== wanted[5:0])
      fail($sformatf("code %b, expected %b, %s", code, wanted[5:0], moment(edge_count, when)));
    if (dcode !== wanted[11:6])
      fail($sformatf("dcode %b, expected %b, %s", dcode, wanted[11:6], moment(edge_count, when)));
    compare_bit("short_in", short_in, wanted[12], edge_count, when);
    compare_bit("hold", hold, wanted[13], edge_count, when);
    compare_bit("cmp_en", cmp_en, wanted[14], edge_count, when);
    compare_bit("cmp_sig", cmp_sig, wanted[15], edge_count, when);
    compare_bit("cmp_det", cmp_det, wanted[16], edge_count, when);
    compare_bit("ota_rst", ota_rst, wanted[17], edge_count, when);
    compare_bit("cmp_clk", cmp_clk, wanted[18], edge_count, when);
    compare_bit("done", done, wanted[19], edge_count, when);
    compare_bit("overrange", overrange, wanted[20], edge_count, when);
  endtask

  task automatic expect_cleared(input string when);
    checks++;
    if (outputs !== CLEARED) explain(CLEARED, 0, when);
  endtask

  // comparator with sr latch: fires on cmp_clk and holds its decision until the next firing.
  // the decision arrives 0.529 to 16.529 ns later, so it never lands on a clock edge
  always @(code) code_time = $realtime;
  always @(dcode) dcode_time = $realtime;
  always @(negedge ota_rst) integrate_time = $realtime;

  always @(posedge cmp_clk) begin : comparator
    real fired;
    logic decision;

    fired = $realtime;
    firings++;
    #0.001;
    decision = 1'bx;
    if (!(en && cmp_en && short_in && hold))
      fail("the comparator fired outside calibration");
    else if (cmp_sig === 1'b1 && cmp_det === 1'b0 && ota_rst === 1'b0) begin
      if (code_time > fired - PERIOD)
        fail($sformatf("the comparator fired %0.3f ns after the code changed", fired - code_time));
      decision = positive(STAGE, code);
    end else if (cmp_sig === 1'b0 && cmp_det === 1'b0 && ota_rst === 1'b0) begin
      // the ota must integrate the settled detector output for every clock of the window
      if (dcode_time > integrate_time)
        fail($sformatf("dcode changed %0.3f ns after the ota began to integrate",
                       dcode_time - integrate_time));
      if (integrate_time > fired - (DET_TRIAL_CLOCKS - DET_RESET_CLOCKS - 1) * PERIOD + 1.0)
        fail($sformatf("the comparator fired %0.3f ns after the ota began to integrate",
                       fired - integrate_time));
      decision = positive(DETECTOR, dcode);
    end else
      fail($sformatf("the comparator fired with cmp_sig %b, cmp_det %b, ota_rst %b",
                     cmp_sig, cmp_det, ota_rst));
    cmp <= #(0.529 + $unsigned($random(delay_seed)) % 17) decision;
  end

  // en moves 0.37 ns plus whole nanoseconds after a check or after its own last move, so never on a clock edge
  task automatic drop_en();
    en = 1'b0;
    #0.001 expect_cleared("at once after en fell");
  endtask

  task automatic stay_low(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1 expect_cleared("while en is low");
    end
    #(0.37 + draw(17));
  endtask

  // overrange against the offsets alone: beyond either trim range it must be set, well inside both it must not
  task automatic check_overrange();
    bit past_range;
    bit well_inside;

    past_range = 0;
    well_inside = 1;
    for (int trim = STAGE; trim <= DETECTOR; trim++) begin
      if (magnitude(offset_mv[trim] - bias(trim)) > 1.05 * full_scale(trim)) past_range = 1;
      if (magnitude(offset_mv[trim] - bias(trim)) > 0.9 * full_scale(trim)) well_inside = 0;
    end
    if (past_range) begin
      beyond_checks++;
      if (overrange !== 1'b1) fail($sformatf("overrange %b beyond a trim range", overrange));
    end
    if (well_inside) begin
      inside_checks++;
      if (overrange !== 1'b0) fail($sformatf("overrange %b well inside both trim ranges", overrange));
    end
  endtask

  task automatic calibrate(input real stage_mv, input real detector_mv, input int drop_edge);
    logic [5:0] want;
    logic [5:0] want_det;
    int         edge_count;

    offset_mv[STAGE] = stage_mv;
    offset_mv[DETECTOR] = detector_mv;
    want = expected_code(STAGE);
    want_det = expected_code(DETECTOR);
    plan_outputs(want, want_det);
    firings = 0;
    calibrations++;

    en = 1'b1;
    #0.001 expect_cleared("as en rose");
    edge_count = 0;
    while (edge_count != drop_edge && edge_count < LAST_EDGE) begin
      edge_count++;
      @(posedge clk);
      #1 checks++;
      if (outputs !== expected[edge_count]) explain(expected[edge_count], edge_count, "");
    end

    if (edge_count != drop_edge) begin
      if (code !== want)
        fail($sformatf("calibration ended on code %b, expected %b", code, want));
      if (dcode !== want_det)
        fail($sformatf("calibration ended on dcode %b, expected %b", dcode, want_det));
      if (firings != 2 * BITS)
        fail($sformatf("the comparator fired %0d times, expected %0d", firings, 2 * BITS));
      check_overrange();
    end
    #(edge_count == 0 ? 0.37 : 0.37 + draw(17)) drop_en();
  endtask

  task automatic set_analog(input int range_setting, input real chain_gain, input real preamp_gain,
                            input real comparator_mv);
    range_bits = range_setting[1:0];
    step_mv[STAGE] = 0.5 * (range_setting + 1) * 15.0 / 63.0;
    step_mv[DETECTOR] = DET_STEP_MV;
    gain[STAGE] = chain_gain;
    gain[DETECTOR] = preamp_gain;
    cmp_offset_mv = comparator_mv;
  endtask

  task automatic add(input int trim, input real value_mv);
    if (planned[trim] < PLANNED) planned_mv[trim][planned[trim]] = value_mv;
    planned[trim]++;
  endtask

  task automatic beyond(input int trim, input real multiple);
    add(trim, bias(trim) - multiple * full_scale(trim));
    add(trim, bias(trim) + multiple * full_scale(trim));
  endtask

  // a fiftieth of a step either side of the threshold of a code
  task automatic either_side(input int trim, input int value);
    add(trim, bias(trim) - step_mv[trim] * (trim_lsb[trim][value] + 0.02));
    add(trim, bias(trim) - step_mv[trim] * (trim_lsb[trim][value] - 0.02));
  endtask

  // offsets across and beyond the trim range of the present setting
  task automatic plan(input int trim);
    planned[trim] = 0;
    add(trim, -50.0);
    add(trim, 50.0);
    beyond(trim, 3.0);
    beyond(trim, 1.5);
    beyond(trim, 1.1);

    // midway between thresholds, so each code is the answer once, then every code reading high
    for (int value = 0; value < 63; value++)
      add(trim, bias(trim) - step_mv[trim] * (trim_lsb[trim][value] + trim_lsb[trim][value + 1]) / 2.0);
    add(trim, bias(trim) - step_mv[trim] * (trim_lsb[trim][63] + 0.5));
    add(trim, bias(trim) - step_mv[trim] * (trim_lsb[trim][0] - 0.5));

    either_side(trim, 1);
    either_side(trim, 16);
    either_side(trim, 31);
    either_side(trim, 32);
    either_side(trim, 33);
    either_side(trim, 48);
    either_side(trim, 63);

    repeat (12) add(trim, bias(trim) + uniform(-1.3, 1.3) * full_scale(trim));
    if (planned[trim] != PLANNED)
      fail($sformatf("%0d offsets planned, the bench holds %0d", planned[trim], PLANNED));
  endtask

  // the detector's list is taken half its length later, so that an offset beyond either range is paired with
  // one well inside the other
  task automatic sweep();
    plan(STAGE);
    plan(DETECTOR);
    for (int index = 0; index < PLANNED; index++) begin
      calibrate(planned_mv[STAGE][index], planned_mv[DETECTOR][(index + PLANNED / 2) % PLANNED], NO_DROP);
      stay_low(draw(3));
    end
  endtask

  // en dropped in the synchroniser, the wait, every trial clock of both searches and after done,
  // then a full calibration
  task automatic drops();
    for (int drop_edge = 0; drop_edge <= LAST_EDGE; drop_edge++)
      if (drop_edge <= 4 || drop_edge == 30 || drop_edge >= TRIAL_EDGE - 2) begin
        calibrate(bias(STAGE) + uniform(-1.2, 1.2) * full_scale(STAGE),
                  bias(DETECTOR) + uniform(-1.2, 1.2) * full_scale(DETECTOR), drop_edge);
        stay_low(draw(4));
        calibrate(bias(STAGE) + uniform(-1.2, 1.2) * full_scale(STAGE),
                  bias(DETECTOR) + uniform(-1.2, 1.2) * full_scale(DETECTOR), NO_DROP);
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

  function automatic real preamp_choice(input int index);
    case (index)
      0: return 2.0;
      1: return 3.0;
      2: return 5.0;
      default: return 8.0;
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

    // two dacs of 63 binary-weighted units, each unit within 0.4 percent of nominal
    for (int trim = STAGE; trim <= DETECTOR; trim++) begin
      for (int unit = 0; unit < 63; unit++)
        unit_weight[trim][unit] = 1.0 + uniform(-0.004, 0.004);
      for (int value = 0; value < 64; value++) begin
        trim_lsb[trim][value] = 0.0;
        for (int position = 0; position < BITS; position++)
          for (int unit = (1 << position) - 1; unit < (2 << position) - 1; unit++)
            trim_lsb[trim][value] += (value[position] ? 0.5 : -0.5) * unit_weight[trim][unit];
      end
      for (int value = 0; value < 63; value++)
        if (trim_lsb[trim][value + 1] <= trim_lsb[trim][value])
          fail($sformatf("the trim model %0d is not monotonic at code %0d", trim, value));
    end

    stay_low(3);

    for (int range_setting = 0; range_setting < 4; range_setting++)
      for (int gain_index = 0; gain_index < 2; gain_index++)
        for (int offset_index = 0; offset_index < 5; offset_index++) begin
          set_analog(range_setting, gain_index == 0 ? 10.0 : 6.0, preamp_choice(range_setting),
                     cmp_offset_choice(offset_index));
          sweep();
        end

    set_analog(1, 10.0, 3.0, 0.6);
    drops();
    set_analog(3, 6.0, 2.0, -1.5);
    drops();

    $display("%0d calibrations started, outputs checked %0d times", calibrations, checks);
    $display("overrange checked %0d times beyond a trim range and %0d times well inside both",
             beyond_checks, inside_checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
