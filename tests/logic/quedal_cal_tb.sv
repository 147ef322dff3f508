`timescale 1ns / 1ps

module quedal_cal_tb;

  localparam int Trials = 5;
  localparam int TrialCycles = 12;
  localparam int SettleCycles = 7;
  localparam int MaxCycles = 64;
  localparam int AfterDoneCycles = 16;
  localparam int LongAfterDoneCycles = 200;

  // each check fails at most once in a case, at its first miss
  localparam int CheckSchedule = 0;
  localparam int CheckTrialCode = 1;
  localparam int CheckMute = 2;
  localparam int CheckDone = 3;
  localparam int CheckCycles = 4;
  localparam int CheckFinalCode = 5;
  localparam int CheckAfterDone = 6;
  localparam int CheckReset = 7;
  localparam int CheckSampleHold = 8;
  localparam int Checks = 9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec;
  logic [4:0] code;
  logic       step;
  logic       zero;
  logic       strobe;
  logic       mute;
  logic       done;
  logic       hold;

  int   threshold = 0;
  logic stuck = 1'b0;
  logic stuck_value = 1'b0;

  int                failures = 0;
  string             case_name = "";
  logic [Checks-1:0] reported = '0;

  always #5 clk = ~clk;

  quedal_cal dut (
    .clk(clk),
    .rst_n(rst_n),
    .dec(dec),
    .code(code),
    .step(step),
    .zero(zero),
    .strobe(strobe),
    .mute(mute),
    .done(done),
    .hold(hold)
  );

  replica_comparator comparator (
    .code(code),
    .strobe(strobe),
    .threshold(threshold),
    .stuck(stuck),
    .stuck_value(stuck_value),
    .dec(dec)
  );

  function automatic void fail(input int check, input string message);
    if (!reported[check]) begin
      $display("FAIL %s: %s", case_name, message);
      failures++;
      reported[check] = 1'b1;
    end
  endfunction

  function automatic void start_case(input string name);
    case_name = name;
    reported = '0;
  endfunction

  // the answer by exhaustion, not by successive approximation
  function automatic logic [4:0] largest_code_below(input int limit);
    logic [4:0] best;
    best = 5'd0;
    for (int candidate = 0; candidate < 32; candidate++) begin
      if (candidate < limit) best = candidate[4:0];
    end
    return best;
  endfunction

  // trial k carries the k leading bits of the answer and tries the next one
  function automatic logic [4:0] trial_code(input logic [4:0] answer, input int trial);
    logic [4:0] leading;
    leading = 5'b11111 << (5 - trial);
    return (answer & leading) | (5'b10000 >> trial);
  endfunction

  function automatic logic [4:0] expected_code();
    if (stuck) return stuck_value ? 5'd31 : 5'd0;
    return largest_code_below(threshold);
  endfunction

  task automatic assert_reset(input int cycles);
    rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    if (code !== 5'b10000 || zero !== 1'b1 || step !== 1'b0 || strobe !== 1'b0 || mute !== 1'b1 || done !== 1'b0 ||
        hold !== 1'b0) begin
      fail(CheckReset, $sformatf("under reset code %b zero %b step %b strobe %b mute %b done %b hold %b",
                                 code, zero, step, strobe, mute, done, hold));
    end
  endtask

  task automatic watch_after_done(input int cycles);
    logic [4:0] final_code;
    final_code = code;
    for (int cycle = 1; cycle <= cycles; cycle++) begin
      @(negedge clk);
      if (code !== final_code || done !== 1'b1 || mute !== 1'b0 || strobe !== 1'b0 || hold !== 1'b0) begin
        fail(CheckAfterDone, $sformatf("%0d cycles after done code %0d done %b mute %b strobe %b hold %b",
                                       cycle, code, done, mute, strobe, hold));
      end
    end
  endtask

  // releases reset between clock edges and follows the search cycle by cycle.
  // a positive abort_cycle asserts reset again in the middle of that cycle.
  task automatic search(input int abort_cycle);
    logic [4:0] answer;
    int cycle;
    int release_cycle;
    int offset;
    int trial;
    int phase;
    int strobes;
    int holds;
    int hold_rise_cycle;
    int done_cycle;
    logic last_strobe;
    logic last_step;
    logic last_hold;
    logic [4:0] last_code;
    logic want_zero;
    logic want_step;
    logic want_strobe;
    logic [4:0] want_code;

    answer = expected_code();
    release_cycle = 0;
    strobes = 0;
    holds = 0;
    hold_rise_cycle = 0;
    done_cycle = 0;
    last_strobe = 1'b0;
    last_step = step;
    last_hold = hold;
    last_code = code;

    @(negedge clk);
    #2 rst_n = 1'b1;

    for (cycle = 1; cycle <= MaxCycles + TrialCycles && done_cycle == 0; cycle++) begin
      @(negedge clk);
      if (cycle == abort_cycle) begin
        rst_n = 1'b0;
        return;
      end

      if (done === 1'b1) begin
        done_cycle = cycle;
      end else if (done !== 1'b0) begin
        fail(CheckDone, $sformatf("done %b at cycle %0d", done, cycle));
      end else if (mute !== 1'b1) begin
        fail(CheckMute, $sformatf("mute %b before done at cycle %0d", mute, cycle));
      end

      if (release_cycle == 0 && zero === 1'b0) begin
        release_cycle = cycle;
        if (release_cycle - 1 < SettleCycles) begin
          fail(CheckSchedule, $sformatf("zero released %0d cycles after reset release", release_cycle - 1));
        end
      end

      // zero holds the inputs through code settling, release 1, step 2, strobe 1, latch 1
      if (release_cycle == 0) begin
        trial = 0;
        phase = 0;
      end else begin
        offset = cycle - (release_cycle - SettleCycles);
        trial = offset / TrialCycles;
        phase = offset % TrialCycles;
      end
      want_zero = phase < SettleCycles;
      want_step = phase >= SettleCycles + 1;
      want_strobe = phase == SettleCycles + 3;
      want_code = trial < Trials ? trial_code(answer, trial) : answer;

      if (done_cycle == 0) begin
        if (trial < Trials) begin
          if (zero !== want_zero || step !== want_step || strobe !== want_strobe) begin
            fail(CheckSchedule, $sformatf("trial %0d cycle %0d zero %b step %b strobe %b, expected %b %b %b",
                                          trial + 1, phase + 1, zero, step, strobe, want_zero, want_step, want_strobe));
          end
        end else if (step !== 1'b0 || strobe !== 1'b0) begin
          fail(CheckSchedule, $sformatf("step %b strobe %b after the last trial", step, strobe));
        end
        if (code !== want_code) begin
          fail(CheckTrialCode, $sformatf("trial %0d cycle %0d code %b, expected %b",
                                         trial + 1, phase + 1, code, want_code));
        end
      end

      if (strobe === 1'b1 && last_strobe !== 1'b1) strobes++;
      if (strobe === 1'b1 && step !== 1'b1) begin
        fail(CheckSchedule, $sformatf("strobe without step at cycle %0d", cycle));
      end

      // hold against zero, step, strobe, code and done
      if (hold === 1'b1 && last_hold !== 1'b1) begin
        holds++;
        hold_rise_cycle = cycle;
      end
      if (release_cycle == 0 && hold !== 1'b0 && hold_rise_cycle != cycle) begin
        fail(CheckSampleHold, $sformatf("hold %b at cycle %0d, more than a cycle before zero fell", hold, cycle));
      end
      if (cycle == release_cycle && hold_rise_cycle != cycle - 1) begin
        fail(CheckSampleHold, $sformatf("zero first fell at cycle %0d, hold rose at cycle %0d",
                                        cycle, hold_rise_cycle));
      end
      if (release_cycle != 0 && done !== 1'b1 && hold !== 1'b1) begin
        fail(CheckSampleHold, $sformatf("hold %b at cycle %0d, after zero fell and before done", hold, cycle));
      end
      if (step === 1'b1 && last_step !== 1'b1 && hold !== 1'b1) begin
        fail(CheckSampleHold, $sformatf("step rose at cycle %0d with hold %b", cycle, hold));
      end
      if (strobe === 1'b1 && hold !== 1'b1) begin
        fail(CheckSampleHold, $sformatf("strobe at cycle %0d with hold %b", cycle, hold));
      end
      if (code !== last_code && (hold !== 1'b1 || last_hold !== 1'b1)) begin
        fail(CheckSampleHold, $sformatf("code changed at cycle %0d with hold %b, %b a cycle before",
                                        cycle, hold, last_hold));
      end
      if (cycle == done_cycle && (hold !== 1'b0 || last_hold !== 1'b1)) begin
        fail(CheckSampleHold, $sformatf("done rose at cycle %0d with hold %b, %b a cycle before",
                                        cycle, hold, last_hold));
      end

      last_strobe = strobe;
      last_step = step;
      last_hold = hold;
      last_code = code;
    end

    if (done_cycle == 0) begin
      fail(CheckDone, $sformatf("done still low %0d cycles after reset release", MaxCycles + TrialCycles));
      return;
    end
    if (done_cycle > MaxCycles) begin
      fail(CheckCycles, $sformatf("done %0d cycles after reset release", done_cycle));
    end
    if (strobes != Trials) begin
      fail(CheckSchedule, $sformatf("%0d strobe pulses before done", strobes));
    end
    if (holds != 1) begin
      fail(CheckSampleHold, $sformatf("%0d hold pulses in the search", holds));
    end
    if (code !== answer) begin
      fail(CheckFinalCode, $sformatf("final code %0d, expected %0d", code, answer));
    end
    if (mute !== 1'b0) begin
      fail(CheckMute, $sformatf("mute %b at done", mute));
    end

    watch_after_done(AfterDoneCycles);
  endtask

  initial begin
    start_case("power-up");
    assert_reset(4);

    // every threshold
    for (int limit = 0; limit < 32; limit++) begin
      start_case($sformatf("threshold %0d", limit));
      threshold = limit;
      search(0);
      assert_reset(3);
    end

    // comparator that never resolves
    start_case("dec stuck low");
    stuck = 1'b1;
    stuck_value = 1'b0;
    search(0);
    assert_reset(3);

    start_case("dec stuck high");
    stuck_value = 1'b1;
    search(0);
    assert_reset(3);
    stuck = 1'b0;

    // reset in every cycle of a search, then a search with the complementary answer
    for (int abort_cycle = 1; abort_cycle < MaxCycles; abort_cycle++) begin
      start_case($sformatf("reset at cycle %0d", abort_cycle));
      threshold = 22;
      search(abort_cycle);
      assert_reset(2);
      threshold = 11;
      search(0);
      assert_reset(3);
    end

    // clock left running after done while dec swings
    start_case("clock after done");
    threshold = 19;
    search(0);
    stuck = 1'b1;
    for (int swing = 0; swing < LongAfterDoneCycles / 10; swing++) begin
      stuck_value = swing[0];
      watch_after_done(10);
    end
    stuck = 1'b0;

    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #1ms;
    $display("FAIL bench timed out in %s", case_name);
    $fatal(1);
  end

endmodule
