// -----------------------------------------------------------------------------
// model_tb.sv  gain table and records of the real-number model
// -----------------------------------------------------------------------------

module model_tb;

  logic       clk = 1'b0;
  logic [3:0] csel;
  logic [7:1] fsel;
  real        in_vpk;
  real        freq_hz;
  real        gain_db;
  real        out_vpk;
  logic       det_hi;
  logic       det_lo;

  rfvga_model dut (.*);

  // same decode as agc_ctrl
  task automatic set_code(input int code);
    csel = 4'b0001 << (code >> 3);
    for (int k = 1; k <= 7; k++)
      fsel[k] = (k <= (code & 7));
    #1;
  endtask

  real table_600 [0:31];
  real gain, step, step_min, step_max, level;
  string path;
  int file;

  initial begin
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model_tb: no +params=FILE");
    dut.load(path);
    in_vpk  = 1e-3;
    freq_hz = 600e6;

    // -------------------------------------------------------------------------
    // Gain at the three table frequencies
    // -------------------------------------------------------------------------
    foreach (table_600[code]) begin
      set_code(code);
      freq_hz = 470e6;
      #1 $display("model_gain %0d 470 %.4f", code, 20.0 * $log10(out_vpk / in_vpk));
      freq_hz = 600e6;
      #1 $display("model_gain %0d 600 %.4f", code, 20.0 * $log10(out_vpk / in_vpk));
      table_600[code] = 20.0 * $log10(out_vpk / in_vpk);
      freq_hz = 862e6;
      #1 $display("model_gain %0d 862 %.4f", code, 20.0 * $log10(out_vpk / in_vpk));
    end

    // steps at 600 MHz
    step_min = 100.0;
    step_max = -100.0;
    for (int code = 1; code < 32; code++) begin
      step = table_600[code] - table_600[code - 1];
      if (step < step_min) step_min = step;
      if (step > step_max) step_max = step;
    end
    $display("model_step_min_db = %.4f", step_min);
    $display("model_step_max_db = %.4f", step_max);

    // -------------------------------------------------------------------------
    // Records
    // -------------------------------------------------------------------------
    // gain over the band at every code, 2 MHz apart
    if ($value$plusargs("band=%s", path)) begin
      file = $fopen(path, "w");
      $fdisplay(file, "# code freq_hz gain_db");
      for (int code = 0; code < 32; code++) begin
        set_code(code);
        for (int point = 0; point <= 196; point++) begin
          freq_hz = 470e6 + 2e6 * point;
          #1 $fdisplay(file, "%0d %.0f %.4f", code, freq_hz, gain_db);
        end
      end
      $fclose(file);
    end

    // detector flags against output level, 0.05 dB apart
    if ($value$plusargs("detector=%s", path)) begin
      file = $fopen(path, "w");
      $fdisplay(file, "# out_dbm det_hi det_lo");
      set_code(31);
      freq_hz = 600e6;
      for (int point = 0; point <= 400; point++) begin
        level  = -16.0 + 0.05 * point;
        in_vpk = 10.0 ** ((level - 10.0 - gain_db) / 20.0);
        #10 clk = 1'b1;
        #10 clk = 1'b0;
        #1 $fdisplay(file, "%.2f %0d %0d", level, det_hi, det_lo);
      end
      $fclose(file);
    end

    $finish;
  end

endmodule
