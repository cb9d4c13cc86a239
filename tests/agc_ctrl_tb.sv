// -----------------------------------------------------------------------------
// agc_ctrl_tb.sv  self-checking testbench of the AGC logic
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module agc_ctrl_tb;

  localparam int RUN_LENGTH  = 12;
  localparam int LOWER_LEAD  = 4;
  localparam int RAISE_COUNT = 9;
  localparam int RISE_COUNT  = 6;
  localparam int RETRY_COUNT = 4096;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       det_hi = 1'b0;
  logic       det_lo = 1'b0;
  logic       rssi1  = 1'b0;
  logic       rssi2  = 1'b0;
  logic [4:0] code,    code_nohold;
  logic [3:0] csel,    csel_nohold;
  logic [7:1] fsel,    fsel_nohold;

  // ---------------------------------------------------------------------------
  // Devices under test
  // ---------------------------------------------------------------------------
  agc_ctrl #(.RUN_LENGTH(RUN_LENGTH), .LOWER_LEAD(LOWER_LEAD), .RAISE_COUNT(RAISE_COUNT),
             .RISE_COUNT(RISE_COUNT), .RETRY_COUNT(RETRY_COUNT)) dut (
    .clk(clk), .rst_n(rst_n), .det_hi(det_hi), .det_lo(det_lo),
    .rssi1(rssi1), .rssi2(rssi2), .code(code), .csel(csel), .fsel(fsel)
  );

  agc_ctrl #(.RUN_LENGTH(RUN_LENGTH), .LOWER_LEAD(LOWER_LEAD), .RAISE_COUNT(RAISE_COUNT),
             .RISE_COUNT(RISE_COUNT), .RETRY_COUNT(RETRY_COUNT), .COARSE_HOLD(1'b0)) dut_nohold (
    .clk(clk), .rst_n(rst_n), .det_hi(det_hi), .det_lo(det_lo),
    .rssi1(rssi1), .rssi2(rssi2), .code(code_nohold), .csel(csel_nohold), .fsel(fsel_nohold)
  );

  // rising edges at 25 ns + n x 50 ns
  always #25 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Check bookkeeping
  // ---------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %t: %s", $time, what);
    end
  endtask

  task automatic expect_code(input int value, input string what);
    check(code === 5'(value), $sformatf("%s: code %0d, expected %0d", what, code, value));
  endtask

  // Flags change at the falling edge, as the comparators drive them.
  task automatic flags(input bit hi, input bit lo, input bit r1, input bit r2);
    det_hi = hi;
    det_lo = lo;
    rssi1  = r1;
    rssi2  = r2;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic go_to(input int target);
    int guard;
    guard = 0;
    while (code !== 5'(target) && guard < 400) begin
      if (code > 5'(target))
        flags(1, 0, 0, 0);
      else
        flags(0, 1, 0, 0);
      cycles(1);
      guard++;
    end
    flags(0, 0, 0, 0);
    cycles(1);
    expect_code(target, "go_to");
  endtask

  // Holds age every decision out of the history.
  task automatic clear_history();
    flags(0, 0, 0, 0);
    cycles(RUN_LENGTH);
  endtask

  // code changes seen at falling edges
  int         code_changes = 0;
  logic [4:0] code_seen    = 5'd31;

  always @(negedge clk) begin
    if (code !== code_seen)
      code_changes++;
    code_seen = code;
  end

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // history[0] is the newest unblanked decision, -1 lower, +1 raise, 0 hold.
  // model_age counts the unblanked decisions since the last raise, up to
  // RUN_LENGTH, and a rise is in progress below that.
  int model_code, model_ceiling, model_retry, model_next, decision, model_lead, model_raises;
  int model_age, model_needed;
  int history [RUN_LENGTH-1];
  bit model_blank, model_quiet;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_code    = 31;
      model_blank   = 0;
      model_age     = RUN_LENGTH;
      model_ceiling = 31;
      model_retry   = 0;
      foreach (history[k])
        history[k] = 0;
    end else begin
      decision   = (det_hi || rssi1 || rssi2) ? -1 : (det_lo ? 1 : 0);
      model_next = model_code;

      if (model_blank) begin
        model_blank = 0;
      end else begin
        model_lead   = (decision < 0) ? 1 : ((decision > 0) ? -1 : 0);
        model_raises = (decision > 0) ? 1 : 0;
        model_quiet  = 1;
        foreach (history[k]) begin
          model_lead   += (history[k] < 0) ? 1 : ((history[k] > 0) ? -1 : 0);
          model_raises += (history[k] > 0) ? 1 : 0;
          if (history[k] < 0)
            model_quiet = 0;
        end
        model_needed = (model_age < RUN_LENGTH) ? RISE_COUNT : RAISE_COUNT;
        if (decision < 0 && model_lead >= LOWER_LEAD && model_code > 0)
          model_next = model_code - 1;
        else if (decision > 0 && model_quiet && model_code < model_ceiling
                 && (model_raises == RUN_LENGTH || (model_age > 0 && model_raises >= model_needed)))
          model_next = model_code + 1;
        if (model_next > model_code)
          model_age = 0;
        else if (model_age < RUN_LENGTH)
          model_age++;
        for (int k = RUN_LENGTH - 2; k > 0; k--)
          history[k] = history[k-1];
        history[0]  = decision;
        model_blank = (model_next / 8) != (model_code / 8);
      end

      if ((rssi1 || rssi2) && model_next < model_code) begin
        model_ceiling = model_next;
        model_retry   = 0;
      end else if (model_ceiling != 31) begin
        if (model_retry == RETRY_COUNT - 1) begin
          model_ceiling = 31;
          model_retry   = 0;
        end else begin
          model_retry++;
        end
      end

      model_code = model_next;
    end
  end

  function automatic logic [7:1] thermometer(input int fine);
    for (int k = 1; k <= 7; k++)
      thermometer[k] = (k <= fine);
  endfunction

  always @(negedge clk) begin
    if (rst_n)
      check(code === 5'(model_code) && csel === 4'(1 << (model_code / 8))
            && fsel === thermometer(model_code % 8),
            $sformatf("model: code %0d csel %b fsel %b, model code %0d", code, csel, fsel, model_code));
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  int changes_before;
  int lowered_at;
  int cycle;
  int start_code;
  int pattern_lead, pattern_raises;
  int held_patterns, steady_patterns, lowering_patterns, raising_patterns, changes_steady;
  int period [4];
  string name;

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // reset, asynchronous and ahead of the first clock edge
    #5 rst_n = 1'b0;
    #5;
    check(!$isunknown({code, csel, fsel}), "outputs known in reset");
    expect_code(31, "reset");
    check(csel === 4'b1000 && fsel === 7'b1111111, "reset decode");
    flags(1, 0, 1, 1);
    #100;
    expect_code(31, "flags ignored in reset");
    flags(0, 0, 0, 0);
    #10 rst_n = 1'b1;
    cycles(1);

    // saturation at 31
    flags(0, 1, 0, 0);
    changes_before = code_changes;
    cycles(40);
    expect_code(31, "raise at 31");
    check(code_changes == changes_before, "no change at 31");

    // Raise decisions count against a lowering: after a full history of them,
    // the k-th det_hi lowers once k - (RUN_LENGTH - k) reaches LOWER_LEAD.
    flags(1, 0, 0, 0);
    cycles((RUN_LENGTH + LOWER_LEAD) / 2 - 1);
    expect_code(31, "det_hi against a history of raises, one short");
    check(code_nohold === 5'd31, "det_hi against a history of raises, one short, no hold");
    cycles(1);
    expect_code(30, "det_hi against a history of raises");

    // coarse hold and saturation at 0
    for (int expected = 29; expected >= 0; expected--) begin
      if (expected == 22 || expected == 14 || expected == 6) begin
        cycles(1);
        expect_code(expected + 1, "hold after coarse change");
      end
      cycles(1);
      expect_code(expected, "lowering");
    end
    check(code_nohold === 5'd0 && csel_nohold === 4'b0001 && fsel_nohold === 7'b0,
          "no-hold variant at 0 three cycles early");
    changes_before = code_changes;
    cycles(40);
    expect_code(0, "lower at 0");
    check(code_changes == changes_before, "no change at 0");

    // After a history of lower decisions the first raise waits until they
    // have all left the count.
    flags(0, 1, 0, 0);
    cycles(RUN_LENGTH - 1);
    expect_code(0, "eleventh det_lo after det_hi");
    cycles(1);
    expect_code(1, "twelfth det_lo after det_hi");
    go_to(13);

    // From a clear history the RAISE_COUNT-th det_lo raises. The decision
    // right after a raise does not raise, the rise goes on at the next one,
    // and a run of RUN_LENGTH raises at every clock.
    clear_history();
    flags(0, 1, 0, 0);
    cycles(RAISE_COUNT - 1);
    expect_code(13, "det_lo one short of RAISE_COUNT");
    cycles(1);
    expect_code(14, "det_lo at RAISE_COUNT");
    cycles(1);
    expect_code(14, "det_lo right after a raise");
    cycles(1);
    expect_code(15, "det_lo of a rise in progress");
    cycles(1);
    expect_code(16, "det_lo completing a run");
    go_to(13);

    // A hold delays the count and does not end it: det_lo on three decisions
    // of every four raises at the RAISE_COUNT-th.
    clear_history();
    repeat (RAISE_COUNT / 3 - 1) begin
      flags(0, 1, 0, 0); cycles(3);
      flags(0, 0, 0, 0); cycles(1);
    end
    flags(0, 1, 0, 0); cycles(2);
    expect_code(13, "det_lo between holds, one short");
    cycles(1);
    expect_code(14, "det_lo between holds");
    go_to(13);

    // A lower decision among the kept ones holds off a raise until it has left
    // the count, and a run of RUN_LENGTH raises then.
    clear_history();
    flags(1, 0, 0, 0); cycles(1);
    flags(0, 1, 0, 0); cycles(RUN_LENGTH - 1);
    expect_code(13, "det_lo with a det_hi among the kept decisions");
    cycles(1);
    expect_code(14, "det_lo after the det_hi has left the count");
    go_to(13);

    // A rise in progress goes on at two det_lo of every four, and a det_hi
    // ends it: two det_lo of every four then hold the code.
    clear_history();
    flags(0, 1, 0, 0); cycles(RAISE_COUNT);
    expect_code(14, "rise started by the count");
    repeat (3) begin
      flags(0, 0, 0, 0); cycles(1);
      flags(0, 1, 0, 0); cycles(2);
      flags(0, 0, 0, 0); cycles(1);
    end
    check(code > 5'd14, $sformatf("rise in progress at two det_lo of four: code %0d", code));
    start_code = code;
    flags(1, 0, 0, 0); cycles(1);
    changes_before = code_changes;
    repeat (12) begin
      flags(0, 0, 0, 0); cycles(1);
      flags(0, 1, 0, 0); cycles(2);
      flags(0, 0, 0, 0); cycles(1);
    end
    check(code_changes == changes_before && code === 5'(start_code), "two det_lo of four after a det_hi hold the code");
    go_to(13);

    // from a clear history, the LOWER_LEAD-th det_hi lowers
    clear_history();
    flags(1, 0, 0, 0);
    cycles(LOWER_LEAD - 1);
    expect_code(13, "det_hi one short of LOWER_LEAD");
    cycles(1);
    expect_code(12, "det_hi at LOWER_LEAD");
    cycles(1);
    expect_code(11, "det_hi after LOWER_LEAD");
    go_to(13);

    // lowering has priority
    clear_history();
    flags(1, 1, 0, 0);
    cycles(LOWER_LEAD);
    expect_code(12, "det_hi and det_lo");
    go_to(13);

    // a hold delays the count and does not end it
    clear_history();
    repeat (LOWER_LEAD - 1) begin
      flags(1, 0, 0, 0); cycles(1);
      flags(0, 0, 0, 0); cycles(1);
    end
    expect_code(13, "det_hi between holds, one short");
    flags(1, 0, 0, 0); cycles(1);
    expect_code(12, "det_hi between holds");
    go_to(13);

    // A raise decision takes one from the count. With the default LOWER_LEAD this is
    // also det_hi on three decisions of every four, det_lo on the fourth.
    clear_history();
    flags(1, 0, 0, 0); cycles(LOWER_LEAD - 1);
    flags(0, 1, 0, 0); cycles(1);
    flags(1, 0, 0, 0); cycles(1);
    expect_code(13, "det_lo inside the count");
    cycles(1);
    expect_code(12, "det_lo inside the count, two more det_hi");
    go_to(13);

    // decisions older than RUN_LENGTH drop out
    clear_history();
    flags(1, 0, 0, 0); cycles(1);
    flags(0, 0, 0, 0); cycles(RUN_LENGTH - LOWER_LEAD + 1);
    flags(1, 0, 0, 0); cycles(LOWER_LEAD - 1);
    expect_code(13, "oldest det_hi out of the count");
    cycles(1);
    expect_code(12, "det_hi count complete again");
    go_to(20);

    // Every decision pattern of period 4, the beat of two carriers 5 MHz apart,
    // from a clear history at code 20. Three raises and a hold must raise the
    // code. Otherwise a lead of at most zero a period must hold the code, and
    // a lead of two or more must lower it. A lead of one gives three in a
    // count of whole periods, so after three periods it must hold too, though
    // its first periods may reach LOWER_LEAD against the holds before it. The
    // pattern of four raises is left out.
    held_patterns     = 0;
    steady_patterns   = 0;
    lowering_patterns = 0;
    raising_patterns  = 0;
    for (int pattern = 0; pattern < 81; pattern++) begin
      pattern_lead = 0;
      for (int k = 0; k < 4; k++) begin
        period[k]     = (pattern / 3 ** k) % 3 - 1;
        pattern_lead += (period[k] < 0) ? 1 : ((period[k] > 0) ? -1 : 0);
      end
      if (period[0] > 0 && period[1] > 0 && period[2] > 0 && period[3] > 0)
        continue;
      pattern_raises = 0;
      for (int k = 0; k < 4; k++)
        pattern_raises += (period[k] > 0) ? 1 : 0;

      go_to(20);
      clear_history();
      start_code     = code;
      changes_before = code_changes;
      for (int repeat_count = 0; repeat_count < 12; repeat_count++) begin
        if (repeat_count == 3)
          changes_steady = code_changes;
        for (int k = 0; k < 4; k++) begin
          flags(period[k] < 0, period[k] > 0, 0, 0);
          cycles(1);
        end
      end
      name = $sformatf("pattern %0d %0d %0d %0d", period[0], period[1], period[2], period[3]);
      if (pattern_raises == 3 && pattern_lead == -3) begin
        check(code > 5'(start_code), {name, " raises the code"});
        raising_patterns++;
      end else if (pattern_lead <= 0) begin
        check(code_changes == changes_before, {name, " holds the code"});
        held_patterns++;
      end else if (pattern_lead == 1) begin
        check(code_changes == changes_steady, {name, " holds the code after three periods"});
        steady_patterns++;
      end else begin
        check(code < 5'(start_code), {name, " lowers the code"});
        lowering_patterns++;
      end
    end
    check(held_patterns == 45 && steady_patterns == 16 && lowering_patterns == 15 && raising_patterns == 4,
          "pattern classes");
    go_to(20);

    // random flags against the reference model
    for (int k = 0; k < 4000; k++) begin
      flags(($urandom % 8) < 3, ($urandom % 8) < 4, ($urandom % 64) == 0, ($urandom % 64) == 1);
      cycles(1);
    end
    flags(0, 0, 0, 0);
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    cycles(1);
    expect_code(31, "reset after random flags");

    // RSSI lowering sets a ceiling
    go_to(20);
    clear_history();
    flags(0, 1, 1, 0);
    cycles(LOWER_LEAD);
    expect_code(19, "rssi1 with det_lo");
    lowered_at = $time;
    flags(0, 1, 0, 0);
    cycles(1000);
    expect_code(19, "ceiling holds");
    clear_history();
    flags(1, 0, 0, 0);
    cycles(LOWER_LEAD + 1);
    expect_code(17, "det_hi below the ceiling");
    flags(0, 1, 0, 0);
    cycles(100);
    expect_code(19, "raised to the ceiling only");

    // release by the retry timer
    cycle = ($time - lowered_at) / 50;
    cycles(RETRY_COUNT - cycle);
    expect_code(19, "last cycle under the ceiling");
    cycles(1);
    expect_code(20, "first raise after release");
    cycles(100);
    expect_code(31, "free to 31 after release");

    // release by reset
    go_to(26);
    clear_history();
    flags(0, 0, 0, 1);
    cycles(LOWER_LEAD);
    expect_code(25, "rssi2");
    flags(0, 1, 0, 0);
    cycles(100);
    expect_code(25, "rssi2 ceiling holds");
    clear_history();
    flags(0, 1, 1, 1);
    cycles(LOWER_LEAD);
    expect_code(24, "both RSSI flags with det_lo");
    flags(0, 0, 0, 0);
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    cycles(1);
    expect_code(31, "reset");
    go_to(20);
    flags(0, 1, 0, 0);
    cycles(100);
    expect_code(31, "free to 31 after reset");

    // RSSI trip point inside the window does not limit-cycle
    flags(0, 0, 0, 0);
    cycles(1);
    for (int k = 0; k < 200; k++) begin
      flags(0, 1, code >= 22, 0);
      cycles(1);
    end
    expect_code(21, "below the RSSI trip point");
    changes_before = code_changes;
    for (int k = 0; k < 3000; k++) begin
      flags(0, 1, code >= 22, 0);
      cycles(1);
    end
    check(code_changes == changes_before, "no limit cycle against RSSI");
    flags(0, 0, 0, 0);
    cycles(2);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "agc_ctrl_tb failed");
    $finish;
  end

endmodule
