// -----------------------------------------------------------------------------
// logic_bench.sv  AGC logic closed through the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_bench;

  localparam int  LOOPS       = 2;
  localparam int  WATCH       = 60;
  localparam int  SETTLE_MAX  = 40;
  localparam int  QUIET       = 16;
  localparam int  RUN_LENGTH  = 12;
  localparam int  LOWER_LEAD  = 4;
  localparam int  RAISE_COUNT = 9;
  localparam int  RETRY       = 4096;
  localparam int  BEAT_TICKS  = 400;
  localparam real BEAT_HZ     = 5e6;
  localparam int  NOISE_TONES = 32;
  localparam real NOISE_HZ    = 7.6e6;
  localparam int  NOISE_TICKS = 2000;
  localparam real PI          = 3.14159265358979;

  // clk_logic after the falling edge of clk: the logic_clock figure at tt for
  // the nominal loop, the latest edge of its row for the narrow-window loop
  localparam real EDGE_NOMINAL_NS = 3.4;
  localparam real EDGE_LATEST_NS  = 6.0;

  logic clk     = 1'b0;
  logic rst_n   = 1'b1;
  logic rssi1   = 1'b0;
  logic rssi2   = 1'b0;
  real  in_vpk  = 0.0;
  real  in_dbm  = -200.0;
  real  freq_hz = 600e6;

  // flag override, nominal loop only
  bit   force_flags = 1'b0;
  logic forced_hi   = 1'b0;
  logic forced_lo   = 1'b0;

  // falling edges of clk, and code changes outside the zero phase
  realtime last_fall    = 0.0;
  int      outside_zero = 0;
  bit      monitor_on   = 1'b0;

  // ---------------------------------------------------------------------------
  // Loops
  // ---------------------------------------------------------------------------
  // loop[0] runs the nominal model. loop[1] runs the parameter file given by
  // +params, tests/cases/model_narrow_window.txt from the wrapper: the low
  // threshold 2.5 dB above nominal, the narrowest window of 2.4 dB above it,
  // and fine steps of 2.4 and 0.8 dB in turn. Both see the same input, and
  // loop[1] is judged in the step cases only.
  for (genvar n = 0; n < LOOPS; n++) begin : loop
    logic [4:0] code;
    logic [3:0] csel;
    logic [7:1] fsel;
    logic       model_hi, model_lo;
    logic       det_hi,   det_lo;
    real        gain_db,  out_vpk;

    assign det_hi = (force_flags && n == 0) ? forced_hi : model_hi;
    assign det_lo = (force_flags && n == 0) ? forced_lo : model_lo;

    // The macro's clk_logic follows clk inverted, one chain delay late. It is
    // high from power-up, as the zero phase is.
    logic clk_logic = 1'b1;

    always @(negedge clk) clk_logic <= #((n == 0) ? EDGE_NOMINAL_NS : EDGE_LATEST_NS) 1'b1;
    always @(posedge clk) clk_logic <= #((n == 0) ? EDGE_NOMINAL_NS : EDGE_LATEST_NS) 1'b0;

    agc_ctrl agc (
      .clk(clk_logic), .rst_n(rst_n), .det_hi(det_hi), .det_lo(det_lo),
      .rssi1(rssi1), .rssi2(rssi2), .code(code), .csel(csel), .fsel(fsel)
    );

    // Both halves of a decision must see one code, so every change other than
    // a reset falls after a falling edge of clk and before the next rising one.
    always @(code or csel or fsel)
      if (monitor_on && rst_n === 1'b1 && !(clk === 1'b0 && $realtime > last_fall)) begin
        outside_zero++;
        if (outside_zero <= 5)
          $display("code change outside the zero phase, %s, at %0t",
                   (n == 0) ? "nominal model" : "narrow-window model", $realtime);
      end

    rfvga_model model (
      .clk(clk), .csel(csel), .fsel(fsel), .in_vpk(in_vpk), .freq_hz(freq_hz),
      .gain_db(gain_db), .out_vpk(out_vpk), .det_hi(model_hi), .det_lo(model_lo)
    );
  end

  // rising edges at 25 ns + n x 50 ns, falling edges at n x 50 ns
  always #25 clk = ~clk;

  always @(negedge clk)
    last_fall = $realtime;

  // ---------------------------------------------------------------------------
  // Levels
  // ---------------------------------------------------------------------------
  function automatic real vpk(input real dbm_value);
    return 10.0 ** ((dbm_value - 10.0) / 20.0);
  endfunction

  function automatic real dbm(input real volts);
    return (volts > 0.0) ? 20.0 * $log10(volts) + 10.0 : -200.0;
  endfunction

  function automatic logic [4:0] code_of(input int n);
    return (n == 0) ? loop[0].code : loop[1].code;
  endfunction

  function automatic logic hi_of(input int n);
    return (n == 0) ? loop[0].det_hi : loop[1].det_hi;
  endfunction

  function automatic logic lo_of(input int n);
    return (n == 0) ? loop[0].det_lo : loop[1].det_lo;
  endfunction

  function automatic real out_dbm_of(input int n);
    return dbm((n == 0) ? loop[0].out_vpk : loop[1].out_vpk);
  endfunction

  function automatic real centre_dbm_of(input int n);
    if (n == 0)
      return (dbm(loop[0].model.high_vpk) + dbm(loop[0].model.low_vpk)) / 2.0;
    return (dbm(loop[1].model.high_vpk) + dbm(loop[1].model.low_vpk)) / 2.0;
  endfunction

  function automatic string loop_name(input int n);
    return (n == 0) ? "nominal model" : "narrow-window model";
  endfunction

  // one tone at the pins, unless two carriers or a noise-like envelope drive them
  bit  carriers    = 1'b0;
  bit  noise       = 1'b0;
  real carrier_vpk = 0.0;
  real beat_origin = 0.0;

  task automatic level(input real dbm_value);
    carriers = 1'b0;
    noise    = 1'b0;
    in_dbm   = dbm_value;
    in_vpk   = vpk(dbm_value);
  endtask

  // Two equal carriers BEAT_HZ apart, mean_dbm in all. The envelope of their
  // sum peaks at beat_origin + k x 200 ns and is recomputed every 1 ns.
  task automatic two_carriers(input real mean_dbm, input real origin_ns);
    carrier_vpk = vpk(mean_dbm - 10.0 * $log10(2.0));
    beat_origin = origin_ns;
    in_dbm      = mean_dbm;
    noise       = 1'b0;
    carriers    = 1'b1;
  endtask

  real beat;

  always begin
    wait (carriers);
    while (carriers) begin
      beat   = $cos(PI * BEAT_HZ * ($realtime - beat_origin) * 1e-9);
      in_vpk = 2.0 * carrier_vpk * ((beat < 0.0) ? -beat : beat);
      #1;
    end
  end

  // Noise-like envelope of an OFDM channel NOISE_HZ wide, mean_dbm in all: a
  // sum of NOISE_TONES unit tones at seeded frequencies and phases, whose
  // envelope is close to Rayleigh. It is recomputed every 5 ns.
  real noise_vpk   = 0.0;
  real noise_freq  [NOISE_TONES];
  real noise_phase [NOISE_TONES];

  task automatic noise_channel(input real mean_dbm);
    int seed;
    seed = 1;
    for (int k = 0; k < NOISE_TONES; k++) begin
      noise_freq[k]  = NOISE_HZ * (($random(seed) & 32'hffff) / 65536.0 - 0.5);
      noise_phase[k] = 2.0 * PI * ($random(seed) & 32'hffff) / 65536.0;
    end
    noise_vpk = vpk(mean_dbm);
    in_dbm    = mean_dbm;
    carriers  = 1'b0;
    noise     = 1'b1;
  endtask

  real noise_re, noise_im, noise_arg;

  always begin
    wait (noise);
    while (noise) begin
      noise_re = 0.0;
      noise_im = 0.0;
      for (int k = 0; k < NOISE_TONES; k++) begin
        noise_arg = 2.0 * PI * noise_freq[k] * $realtime * 1e-9 + noise_phase[k];
        noise_re += $cos(noise_arg);
        noise_im += $sin(noise_arg);
      end
      in_vpk = noise_vpk * $sqrt((noise_re * noise_re + noise_im * noise_im) / NOISE_TONES);
      #5;
    end
  end

  // downstream RSSI flag tripping at a fixed output level
  bit  rssi_follow = 1'b0;
  real rssi_trip_dbm;

  always @(negedge clk)
    if (rssi_follow)
      rssi1 <= out_dbm_of(0) > rssi_trip_dbm;

  // ---------------------------------------------------------------------------
  // Check bookkeeping
  // ---------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (%s, at %0t)", name, detail, $time);
    end
  endtask

  // The flags change at the falling edge and the code one logic clock delay
  // later, so 1 ns after a rising edge both are stable. Inputs also change
  // there, so the next falling edge decides on the new level.
  task automatic tick(input int count);
    repeat (count) begin
      @(posedge clk);
      #1;
    end
  endtask

  // Every case starts from reset and a settled loop, so a fault shows in the
  // cases that it touches and does not spill into the next ones.
  task automatic restart(input real dbm_value);
    rst_n = 1'b0;
    level(dbm_value);
    tick(2);
    rst_n = 1'b1;
    tick(WATCH);
  endtask

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  function automatic logic [7:1] thermometer(input logic [2:0] fine);
    for (int k = 1; k <= 7; k++)
      thermometer[k] = (k <= fine);
  endfunction

  bit         reset_between = 1'b0;
  int         jumps         = 0;
  int         bad_decodes   = 0;
  logic [4:0] last_code [0:LOOPS-1];

  always @(negedge rst_n)
    reset_between = 1'b1;

  always @(posedge clk) begin
    #2;
    if (monitor_on) begin
      if (rst_n && !reset_between) begin
        if ($isunknown(loop[0].code) || $isunknown(last_code[0])
            || int'(loop[0].code) > int'(last_code[0]) + 1 || int'(loop[0].code) + 1 < int'(last_code[0]))
          jumps++;
        if ($isunknown(loop[1].code) || $isunknown(last_code[1])
            || int'(loop[1].code) > int'(last_code[1]) + 1 || int'(loop[1].code) + 1 < int'(last_code[1]))
          jumps++;
      end
      if (loop[0].csel !== 4'b0001 << loop[0].code[4:3] || loop[0].fsel !== thermometer(loop[0].code[2:0]))
        bad_decodes++;
      if (loop[1].csel !== 4'b0001 << loop[1].code[4:3] || loop[1].fsel !== thermometer(loop[1].code[2:0]))
        bad_decodes++;
    end
    last_code[0]  = loop[0].code;
    last_code[1]  = loop[1].code;
    reset_between = !rst_n;
  end

  // ---------------------------------------------------------------------------
  // Step record
  // ---------------------------------------------------------------------------
  int recording = 0;
  int record;

  always #5
    if (recording)
      $fdisplay(record, "%.4e %.3f %0d %.3f %0d %0d", $realtime * 1e-9, in_dbm, loop[0].code,
                out_dbm_of(0), loop[0].det_hi, loop[0].det_lo);

  // ---------------------------------------------------------------------------
  // Settling
  // ---------------------------------------------------------------------------
  logic [4:0] seen_code [0:LOOPS*(WATCH+1)-1];
  logic       seen_hi   [0:LOOPS*(WATCH+1)-1];
  logic       seen_lo   [0:LOOPS*(WATCH+1)-1];

  task automatic watch(input int count);
    for (int n = 0; n < LOOPS; n++) begin
      seen_code[n*(WATCH+1)] = code_of(n);
      seen_hi[n*(WATCH+1)]   = hi_of(n);
      seen_lo[n*(WATCH+1)]   = lo_of(n);
    end
    for (int k = 1; k <= count; k++) begin
      tick(1);
      for (int n = 0; n < LOOPS; n++) begin
        seen_code[n*(WATCH+1)+k] = code_of(n);
        seen_hi[n*(WATCH+1)+k]   = hi_of(n);
        seen_lo[n*(WATCH+1)+k]   = lo_of(n);
      end
    end
  endtask

  // flags that end the move: inside the window, or below it at code 31
  function automatic bit agrees(input int n, input int k);
    int at;
    at = n * (WATCH + 1) + k;
    return seen_hi[at] === 1'b0 && (seen_lo[at] === 1'b0 || (seen_lo[at] === 1'b1 && seen_code[at] === 5'd31));
  endfunction

  // Judges the watch just taken. direction is -1 for a lowering move, +1 for
  // a raising one. The settling cycle is the first edge whose flags agree.
  task automatic judge_settle(input string name, input int n, input int direction, output int final_code);
    int first, at, changes, wrong_way;
    string title, detail;

    title = $sformatf("%s, %s", name, loop_name(n));
    first = -1;
    for (int k = 1; k <= WATCH && first < 0; k++)
      if (agrees(n, k))
        first = k;
    if (first < 0)
      detail = $sformatf("no settling point in %0d cycles", WATCH);
    else
      detail = $sformatf("settled at cycle %0d", first);
    check(first >= 1 && first <= SETTLE_MAX, $sformatf("%s: settles within %0d cycles", title, SETTLE_MAX), detail);

    if (first < 0 || first + QUIET > WATCH) begin
      check(1'b0, $sformatf("%s: no code change in the %0d cycles after settling", title, QUIET),
            "no settling point");
    end else begin
      changes = 0;
      for (int k = first + 1; k <= first + QUIET; k++)
        if (seen_code[n*(WATCH+1)+k] !== seen_code[n*(WATCH+1)+first] || !agrees(n, k))
          changes++;
      check(changes == 0, $sformatf("%s: no code change in the %0d cycles after settling", title, QUIET),
            $sformatf("%0d cycles moved or left the window", changes));
    end

    wrong_way = 0;
    for (int k = 1; k <= WATCH; k++) begin
      at = n * (WATCH + 1) + k;
      if ($isunknown(seen_code[at]) || (int'(seen_code[at]) - int'(seen_code[at-1])) * direction < 0)
        wrong_way++;
    end
    check(wrong_way == 0, $sformatf("%s: the code moves one way", title),
          $sformatf("%0d steps against the move", wrong_way));

    final_code = int'(seen_code[n*(WATCH+1)+WATCH]);
    $display("%s: %s, code %0d, output %.2f dBm", title, detail, final_code, out_dbm_of(n));
  endtask

  // ticks until the code of the nominal loop equals target, at most limit
  task automatic reach(input int target, input int limit, output int taken);
    taken = 0;
    while (code_of(0) !== 5'(target) && taken < limit) begin
      tick(1);
      taken++;
    end
  endtask

  // code changes of the nominal loop over count ticks
  task automatic count_changes(input int count, output int changes, output int hi_count, output int lo_count);
    logic [4:0] previous;
    changes  = 0;
    hi_count = 0;
    lo_count = 0;
    repeat (count) begin
      previous = code_of(0);
      tick(1);
      if (code_of(0) !== previous)
        changes++;
      hi_count += int'(hi_of(0) === 1'b1);
      lo_count += int'(lo_of(0) === 1'b1);
    end
  endtask

  // Mean output of the nominal loop, from the mean input level and the gain
  // of its code. A modulated input is judged by it 40 clocks after a step, and
  // the code must hold for the 20 clocks after that.
  task automatic judge_mean(input string name);
    real settled_dbm, low_dbm, high_dbm;
    int  moved, hi_seen, lo_seen;
    tick(SETTLE_MAX);
    settled_dbm = in_dbm + loop[0].gain_db;
    low_dbm     = dbm(loop[0].model.low_vpk);
    high_dbm    = dbm(loop[0].model.high_vpk);
    count_changes(WATCH - SETTLE_MAX, moved, hi_seen, lo_seen);
    check(settled_dbm >= low_dbm && settled_dbm <= high_dbm,
          $sformatf("%s: mean output inside the window after %0d cycles", name, SETTLE_MAX),
          $sformatf("%.2f dBm at code %0d, window %.2f to %.2f dBm", settled_dbm, code_of(0), low_dbm, high_dbm));
    check(moved == 0, $sformatf("%s: no code change in the %0d cycles after", name, WATCH - SETTLE_MAX),
          $sformatf("%0d changes", moved));
    $display("%s: mean output %.2f dBm at code %0d after %0d cycles", name, settled_dbm, code_of(0), SETTLE_MAX);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  string      path;
  int         settled [0:LOOPS-1];
  int         step_code;
  int         code_before, taken, changes, hi_count, lo_count, held, stays;
  int         crossings, bad_holds, last_lower, retries, early_raises;
  real        base_dbm, noise_sum;
  int         noise_low, noise_high;
  logic [4:0] crossed;

  initial begin
    $timeformat(-9, 0, " ns", 10);
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "logic_bench: no +params=FILE");
    record = $fopen("logic_step.txt", "w");
    if (record == 0)
      $fatal(1, "logic_bench: cannot write logic_step.txt");
    $fdisplay(record, "# time_s in_dbm code out_dbm det_hi det_lo");

    // Loaded after time zero, so the model's own initial values cannot land
    // on top of the file.
    #1 loop[1].model.load(path);

    level(-32.0);
    #4 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    tick(2);
    monitor_on = 1'b1;

    // -------------------------------------------------------------------------
    // 30 dB step each way
    // -------------------------------------------------------------------------
    recording = 1;
    tick(20);
    level(-2.0);
    watch(WATCH);
    for (int n = 0; n < LOOPS; n++)
      judge_settle("30 dB step up", n, -1, settled[n]);
    step_code = settled[0];

    level(-32.0);
    watch(WATCH);
    for (int n = 0; n < LOOPS; n++)
      judge_settle("30 dB step down", n, 1, settled[n]);
    tick(20);
    recording = 0;
    $fclose(record);

    // -------------------------------------------------------------------------
    // Reset in the middle of a move
    // -------------------------------------------------------------------------
    restart(-32.0);
    level(-2.0);
    tick((RUN_LENGTH + LOWER_LEAD) / 2 + 2);
    check(code_of(0) < 5'd31 && code_of(0) > 5'(step_code), "reset mid-move: loop moving before reset",
          $sformatf("code %0d", code_of(0)));
    #9 rst_n = 1'b0;
    #1 check(loop[0].code === 5'd31 && loop[0].csel === 4'b1000 && loop[0].fsel === 7'b1111111,
             "reset mid-move: code 31 at once", $sformatf("code %0d csel %b fsel %b",
             loop[0].code, loop[0].csel, loop[0].fsel));
    stays = 0;
    repeat (3) begin
      tick(1);
      stays += int'(loop[0].code === 5'd31 && loop[0].det_hi === 1'b1);
    end
    check(stays == 3, "reset mid-move: code 31 while reset is held against det_hi",
          $sformatf("%0d of 3 edges", stays));
    rst_n = 1'b1;
    watch(WATCH);
    for (int n = 0; n < LOOPS; n++)
      judge_settle("reset mid-move, after release", n, -1, settled[n]);
    check(settled[0] == step_code, "reset mid-move: settles at the code of the step",
          $sformatf("code %0d, step %0d", settled[0], step_code));

    // -------------------------------------------------------------------------
    // Counts of lower and of raise decisions
    // -------------------------------------------------------------------------
    restart(-2.0);
    base_dbm = in_dbm;
    code_before = code_of(0);
    level(base_dbm + 6.0);
    count_changes(LOWER_LEAD - 1, changes, hi_count, lo_count);
    level(base_dbm);
    tick(1);
    check(changes == 0 && hi_count == LOWER_LEAD - 1 && code_of(0) === 5'(code_before),
          "count: 3 det_hi decisions leave the code",
          $sformatf("%0d changes, %0d det_hi, code %0d from %0d", changes, hi_count, code_of(0), code_before));
    tick(20);

    level(base_dbm + 6.0);
    count_changes(LOWER_LEAD - 1, changes, hi_count, lo_count);
    tick(1);
    level(base_dbm);
    check(changes == 0 && code_of(0) === 5'(code_before - 1), "count: the 4th det_hi decision lowers one step",
          $sformatf("%0d changes in 3, code %0d from %0d", changes, code_of(0), code_before));
    tick(WATCH);

    code_before = code_of(0);
    level(base_dbm - 6.0);
    count_changes(RAISE_COUNT - 1, changes, hi_count, lo_count);
    level(base_dbm);
    tick(1);
    check(changes == 0 && lo_count == RAISE_COUNT - 1 && code_of(0) === 5'(code_before),
          "count: 8 det_lo decisions leave the code",
          $sformatf("%0d changes, %0d det_lo, code %0d from %0d", changes, lo_count, code_of(0), code_before));
    tick(20);

    level(base_dbm - 6.0);
    count_changes(RAISE_COUNT - 1, changes, hi_count, lo_count);
    tick(1);
    level(base_dbm);
    check(changes == 0 && code_of(0) === 5'(code_before + 1), "count: the 9th det_lo decision raises one step",
          $sformatf("%0d changes in 8, code %0d from %0d", changes, code_of(0), code_before));
    tick(WATCH);

    // -------------------------------------------------------------------------
    // Level changes inside the window
    // -------------------------------------------------------------------------
    restart(-2.0);
    code_before = code_of(0);
    base_dbm = centre_dbm_of(0) - loop[0].gain_db;
    changes = 0;
    for (int k = 0; k < 6; k++) begin
      level(base_dbm + ((k % 2 == 0) ? 1.0 : -1.0));
      count_changes(30, held, hi_count, lo_count);
      changes += held + hi_count + lo_count;
    end
    check(changes == 0, "1 dB level changes inside the window leave the code",
          $sformatf("%0d changes or flags, code %0d", changes, code_before));

    // -------------------------------------------------------------------------
    // Hold after a coarse change
    // -------------------------------------------------------------------------
    // Lowering: at the first coarse change the input is dropped into the
    // window for one decision only. That decision is ignored, so the run
    // stays whole and the next det_hi steps at once.
    restart(-2.0);
    level(20.0);
    taken = 0;
    code_before = code_of(0);
    while (code_of(0) >> 3 == code_before >> 3 && taken < 80) begin
      code_before = code_of(0);
      tick(1);
      taken++;
    end
    crossed = code_of(0);
    check(taken < 80 && crossed == code_before - 1, "coarse hold: lowering crosses a coarse boundary",
          $sformatf("code %0d after %0d edges", crossed, taken));
    level(centre_dbm_of(0) - loop[0].gain_db);
    tick(1);
    check(code_of(0) === crossed && hi_of(0) === 1'b0 && lo_of(0) === 1'b0,
          "coarse hold: no step on the window decision after a coarse change", $sformatf("code %0d", code_of(0)));
    level(20.0);
    tick(1);
    check(code_of(0) === crossed - 1, "coarse hold: the ignored decision keeps the run",
          $sformatf("code %0d after %0d", code_of(0), crossed));

    // Raising: every coarse crossing holds the code for exactly one edge.
    restart(40.0);
    level(-20.0);
    watch(WATCH);
    crossings = 0;
    bad_holds = 0;
    for (int k = 1; k + 2 <= WATCH; k++)
      if (seen_code[k] >> 3 != seen_code[k-1] >> 3) begin
        crossings++;
        if (seen_lo[k+1] !== 1'b1 || seen_lo[k+2] !== 1'b1 || seen_code[k+1] !== seen_code[k]
            || seen_code[k+2] !== seen_code[k] + 5'd1)
          bad_holds++;
      end
    check(crossings >= 2 && bad_holds == 0, "coarse hold: one held edge at each crossing while raising",
          $sformatf("%0d crossings, %0d wrong", crossings, bad_holds));

    // -------------------------------------------------------------------------
    // Saturation
    // -------------------------------------------------------------------------
    restart(-2.0);
    level(40.0);
    reach(0, 80, taken);
    check(code_of(0) === 5'd0, "saturation at 0: a very strong input reaches code 0",
          $sformatf("code %0d after %0d edges", code_of(0), taken));
    stays = 0;
    repeat (100) begin
      tick(1);
      stays += int'(code_of(0) === 5'd0 && hi_of(0) === 1'b1);
    end
    check(stays == 100, "saturation at 0: code 0 holds against det_hi",
          $sformatf("%0d of 100 edges", stays));

    restart(-2.0);
    level(-60.0);
    reach(31, 80, taken);
    check(code_of(0) === 5'd31, "saturation at 31: a weak input reaches code 31",
          $sformatf("code %0d after %0d edges", code_of(0), taken));
    stays = 0;
    repeat (100) begin
      tick(1);
      stays += int'(code_of(0) === 5'd31 && lo_of(0) === 1'b1);
    end
    check(stays == 100, "saturation at 31: code 31 holds with det_lo high",
          $sformatf("%0d of 100 edges", stays));

    // -------------------------------------------------------------------------
    // Both flags high
    // -------------------------------------------------------------------------
    restart(-2.0);
    code_before = code_of(0);
    check(hi_of(0) === 1'b0 && lo_of(0) === 1'b0, "both flags: loop settled in the window first",
          $sformatf("code %0d", code_before));
    forced_hi   = 1'b1;
    forced_lo   = 1'b1;
    force_flags = 1'b1;
    count_changes(LOWER_LEAD, changes, hi_count, lo_count);
    force_flags = 1'b0;
    check(changes == 1 && code_of(0) === 5'(code_before - 1), "both flags high: the code lowers",
          $sformatf("code %0d from %0d", code_of(0), code_before));

    // -------------------------------------------------------------------------
    // RSSI ceiling and retry
    // -------------------------------------------------------------------------
    // Approached from below, the loop stops less than one step above the low
    // threshold, so one RSSI lowering leaves det_lo high under the ceiling.
    restart(-2.0);
    level(-8.0);
    tick(WATCH);
    code_before = code_of(0);
    check(hi_of(0) === 1'b0 && lo_of(0) === 1'b0, "rssi: loop settled in the window first",
          $sformatf("code %0d", code_before));

    rssi1 = 1'b1;
    tick(LOWER_LEAD);
    rssi1 = 1'b0;
    check(code_of(0) === 5'(code_before - 1), "rssi1: lowering inside the window",
          $sformatf("code %0d from %0d", code_of(0), code_before));
    held = 0;
    lo_count = 0;
    repeat (RETRY) begin
      tick(1);
      held     += int'(code_of(0) === 5'(code_before - 1));
      lo_count += int'(lo_of(0) === 1'b1);
    end
    check(lo_count == RETRY, "rssi1 ceiling: det_lo high under the ceiling",
          $sformatf("%0d of %0d edges", lo_count, RETRY));
    check(held == RETRY, "rssi1 ceiling: det_lo cannot raise the code for 4096 edges",
          $sformatf("%0d of %0d edges at the ceiling", held, RETRY));
    tick(1);
    check(code_of(0) === 5'(code_before), "rssi1 ceiling: released at the 4097th edge",
          $sformatf("code %0d", code_of(0)));

    restart(-2.0);
    level(-8.0);
    tick(WATCH);
    check(code_of(0) === 5'(code_before) && hi_of(0) === 1'b0 && lo_of(0) === 1'b0,
          "rssi: loop settled at the same code again", $sformatf("code %0d", code_of(0)));
    rssi2 = 1'b1;
    tick(LOWER_LEAD);
    rssi2 = 1'b0;
    check(code_of(0) === 5'(code_before - 1), "rssi2: lowering inside the window",
          $sformatf("code %0d from %0d", code_of(0), code_before));
    // Under the ceiling every decision was det_lo, so the second lowering needs
    // a lead of 4 against a history of raises.
    tick(1000);
    rssi2 = 1'b1;
    tick((RUN_LENGTH + LOWER_LEAD) / 2);
    rssi2 = 1'b0;
    check(code_of(0) === 5'(code_before - 2), "rssi2: second lowering under the ceiling",
          $sformatf("code %0d from %0d", code_of(0), code_before));
    held = 0;
    repeat (RETRY) begin
      tick(1);
      held += int'(code_of(0) === 5'(code_before - 2));
    end
    check(held == RETRY, "rssi2 ceiling: the timer restarts at the last lowering",
          $sformatf("%0d of %0d edges at the ceiling", held, RETRY));
    tick(1);
    check(code_of(0) === 5'(code_before - 1), "rssi2 ceiling: released at the 4097th edge after the last lowering",
          $sformatf("code %0d", code_of(0)));

    // RSSI trip 0.5 dB above the low threshold: the loop may retry once per
    // timer period and must not cycle between RSSI and det_lo.
    restart(-2.0);
    rssi_trip_dbm = dbm(loop[0].model.low_vpk) + 0.5;
    rssi_follow   = 1'b1;
    last_lower    = -1;
    retries       = 0;
    early_raises  = 0;
    for (int k = 1; k <= 3 * (RETRY + RUN_LENGTH + 1) + 100; k++) begin
      code_before = code_of(0);
      tick(1);
      if (code_of(0) < code_before)
        last_lower = k;
      else if (code_of(0) > code_before) begin
        retries++;
        if (last_lower < 0 || k - last_lower <= RETRY)
          early_raises++;
      end
    end
    rssi_follow = 1'b0;
    rssi1       = 1'b0;
    check(retries >= 2 && early_raises == 0, "rssi trip inside the window: one retry per 4096 edges",
          $sformatf("%0d retries, %0d within 4096 edges of a lowering", retries, early_raises));

    // -------------------------------------------------------------------------
    // Two carriers beating inside the window
    // -------------------------------------------------------------------------
    // from reset, mean output at the window centre at code 31, beat peaks on
    // falling edges
    rst_n = 1'b0;
    #1 two_carriers(centre_dbm_of(0) - loop[0].gain_db, 0.0);
    tick(2);
    rst_n = 1'b1;
    count_changes(BEAT_TICKS, changes, hi_count, lo_count);
    check(changes == 0 && hi_count > 0 && lo_count > 0, "two carriers, centred at code 31: no code change",
          $sformatf("%0d changes, det_hi on %0d and det_lo on %0d edges", changes, hi_count, lo_count));

    // settled by one tone near the high threshold, beat peaks on rising edges
    restart(-2.0);
    two_carriers(-2.0, 25.0);
    count_changes(BEAT_TICKS, changes, hi_count, lo_count);
    check(changes == 0 && hi_count > 0 && lo_count > 0, "two carriers, near the high threshold: no code change",
          $sformatf("%0d changes, det_hi on %0d and det_lo on %0d edges", changes, hi_count, lo_count));

    // settled from below, near the low threshold
    restart(-2.0);
    level(-8.0);
    tick(WATCH);
    two_carriers(-8.0, 0.0);
    count_changes(BEAT_TICKS, changes, hi_count, lo_count);
    check(changes == 0 && lo_count > 0, "two carriers, near the low threshold: no code change",
          $sformatf("%0d changes, det_hi on %0d and det_lo on %0d edges", changes, hi_count, lo_count));
    level(-8.0);
    tick(10);

    // -------------------------------------------------------------------------
    // Two carriers stepped above the window
    // -------------------------------------------------------------------------
    // From code 31 the beat's null reads inside the window or below it, so
    // the lowering must come from the count. Each case runs with the beat
    // peaks on falling edges and on rising edges.
    for (int origin = 0; origin <= 25; origin += 25) begin
      restart(-32.0);
      two_carriers(-32.0, real'(origin));
      tick(20);
      two_carriers(-2.0, real'(origin));
      judge_mean($sformatf("two carriers, 30 dB step, beat origin %0d ns", origin));

      rst_n = 1'b0;
      #1 two_carriers(centre_dbm_of(0) - loop[0].gain_db, real'(origin));
      tick(2);
      rst_n = 1'b1;
      tick(20);
      two_carriers(dbm(loop[0].model.high_vpk) + 5.2 - loop[0].gain_db, real'(origin));
      judge_mean($sformatf("two carriers, 5.2 dB over the window, beat origin %0d ns", origin));
    end

    // -------------------------------------------------------------------------
    // Two carriers falling below the window
    // -------------------------------------------------------------------------
    // agc_step's levels the other way: settled from reset 30 dB over the level
    // that puts the code-31 output at -7.4 dBm, 1.4 dB above the low
    // threshold, then that level. Each case runs with the beat peaks on
    // falling edges and on rising edges.
    for (int origin = 0; origin <= 25; origin += 25) begin
      rst_n = 1'b0;
      #1 base_dbm = -7.4 - loop[0].gain_db;
      two_carriers(base_dbm + 30.0, real'(origin));
      tick(2);
      rst_n = 1'b1;
      tick(WATCH);
      two_carriers(base_dbm, real'(origin));
      judge_mean($sformatf("two carriers, 30 dB fall, beat origin %0d ns", origin));
    end

    // -------------------------------------------------------------------------
    // Noise-like envelope
    // -------------------------------------------------------------------------
    // The loop follows the envelope from code to code, so the mean output is
    // averaged over the code changes and must lie inside the window.
    restart(-32.0);
    noise_channel(-2.0);
    tick(100);
    noise_sum   = 0.0;
    noise_low   = 31;
    noise_high  = 0;
    code_before = code_of(0);
    changes     = 0;
    repeat (NOISE_TICKS) begin
      tick(1);
      noise_sum  += in_dbm + loop[0].gain_db;
      noise_low   = (code_of(0) < noise_low) ? code_of(0) : noise_low;
      noise_high  = (code_of(0) > noise_high) ? code_of(0) : noise_high;
      changes    += int'(code_of(0) !== 5'(code_before));
      code_before = code_of(0);
    end
    noise_sum = noise_sum / NOISE_TICKS;
    check(noise_sum >= dbm(loop[0].model.low_vpk) && noise_sum <= dbm(loop[0].model.high_vpk),
          "noise-like envelope 30 dB over the window: mean output inside the window",
          $sformatf("%.2f dBm", noise_sum));
    $display("noise-like envelope, %.1f MHz: mean output %.2f dBm, codes %0d to %0d, %0d changes in %0d cycles",
             NOISE_HZ / 1e6, noise_sum, noise_low, noise_high, changes, NOISE_TICKS);
    level(-8.0);
    tick(10);

    // -------------------------------------------------------------------------
    // Whole run
    // -------------------------------------------------------------------------
    check(jumps == 0, "the code moves at most one step per edge", $sformatf("%0d jumps", jumps));
    check(bad_decodes == 0, "csel and fsel decode the code at every edge", $sformatf("%0d edges", bad_decodes));
    check(outside_zero == 0, "the code changes only in the zero phase",
          $sformatf("%0d changes outside it", outside_zero));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
