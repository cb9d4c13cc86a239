// -----------------------------------------------------------------------------
// rfvga_model.sv  real-number model of the RF VGA macro
// -----------------------------------------------------------------------------

module rfvga_model (
  input  logic       clk,
  input  logic [3:0] csel,
  input  logic [7:1] fsel,
  input  real        in_vpk,
  input  real        freq_hz,
  output real        gain_db,
  output real        out_vpk,
  output logic       det_hi,
  output logic       det_lo
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Defaults are the nominal plan. load() replaces them with the figures of
  // block runs at one corner.
  real coarse_db    [0:3] = '{-27.9, -15.1, -2.3, 10.5};  // code 8k+7, 600 MHz
  real fine_db      [0:7] = '{-11.2, -9.6, -8.0, -6.4, -4.8, -3.2, -1.6, 0.0};
  real tilt_low_db  [0:3] = '{0.0, 0.0, 0.0, 0.0};        // 470 against 600 MHz
  real tilt_high_db [0:3] = '{0.0, 0.0, 0.0, 0.0};        // 862 against 600 MHz
  real high_vpk           = 0.2;                          // det_hi, output peak
  real low_vpk            = 0.115;                        // det_lo, output peak

  localparam real F_MID  = 600e6;
  localparam real F_LOW  = 470e6;
  localparam real F_HIGH = 862e6;

  // one "name index value" line for each of the 22 parameters
  task automatic load(input string path);
    int    file, count, index, slot;
    string name;
    real   value;
    bit    seen [0:21];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "rfvga_model: no parameter file %s", path);
    foreach (seen[k])
      seen[k] = 1'b0;

    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %f\n", name, index, value);
      if (count != 3)
        $fatal(1, "rfvga_model: unreadable line in %s", path);
      slot = -1;
      if (name == "coarse_db" && index >= 0 && index < 4) begin
        coarse_db[index] = value;
        slot = index;
      end else if (name == "fine_db" && index >= 0 && index < 8) begin
        fine_db[index] = value;
        slot = 4 + index;
      end else if (name == "tilt_low_db" && index >= 0 && index < 4) begin
        tilt_low_db[index] = value;
        slot = 12 + index;
      end else if (name == "tilt_high_db" && index >= 0 && index < 4) begin
        tilt_high_db[index] = value;
        slot = 16 + index;
      end else if (name == "high_vpk" && index == 0) begin
        high_vpk = value;
        slot = 20;
      end else if (name == "low_vpk" && index == 0) begin
        low_vpk = value;
        slot = 21;
      end
      if (slot < 0)
        $fatal(1, "rfvga_model: unknown parameter %s %0d", name, index);
      if (seen[slot])
        $fatal(1, "rfvga_model: parameter %s %0d given twice", name, index);
      seen[slot] = 1'b1;
    end
    $fclose(file);

    foreach (seen[k])
      if (!seen[k])
        $fatal(1, "rfvga_model: %s lacks parameter %0d of 22", path, k);
  endtask

  // ---------------------------------------------------------------------------
  // Code pins
  // ---------------------------------------------------------------------------
  int  coarse;
  int  fine;
  bit  cell_on;

  always @* begin
    coarse  = 0;
    cell_on = 1'b0;
    for (int k = 0; k < 4; k++)
      if (csel[k]) begin
        coarse  = k;
        cell_on = 1'b1;
      end
    fine = 0;
    for (int k = 1; k <= 7; k++)
      fine += int'(fsel[k]);
  end

  // The macro adds the currents of two Gm cells, and a fine word with a gap
  // steers a different share than its bit count. The logic never drives
  // either, so the model stops on them rather than guess.
  always @(csel or fsel) begin
    #0;
    if (!$isunknown(csel) && $countones(csel) > 1)
      $fatal(1, "rfvga_model: csel %b selects more than one Gm cell", csel);
    if (!$isunknown(fsel) && fsel != 7'((1 << fine) - 1))
      $fatal(1, "rfvga_model: fsel %b is not a thermometer word", fsel);
  end

  // ---------------------------------------------------------------------------
  // Gain
  // ---------------------------------------------------------------------------
  // Frequency response of each Gm cell as a parabola in log frequency through
  // the three measured points, 0 dB at 600 MHz.
  function automatic real tilt_db(input int k, input real f);
    real x, x_low, x_high;
    x      = $ln(f / F_MID);
    x_low  = $ln(F_LOW / F_MID);
    x_high = $ln(F_HIGH / F_MID);
    return tilt_low_db[k]  * x * (x - x_high) / (x_low * (x_low - x_high))
         + tilt_high_db[k] * x * (x - x_low)  / (x_high * (x_high - x_low));
  endfunction

  always @* begin
    if (cell_on)
      gain_db = coarse_db[coarse] + fine_db[fine] + tilt_db(coarse, freq_hz);
    else
      gain_db = -200.0;
    out_vpk = in_vpk * 10.0 ** (gain_db / 20.0);
  end

  // ---------------------------------------------------------------------------
  // Detector and comparators
  // ---------------------------------------------------------------------------
  // The comparators decide at the falling clock edge and hold until the next
  // one. The squarer's 2.5 ns averaging is short against the 25 ns measure
  // phase, so the decision follows the output envelope at that edge.
  initial begin
    det_hi = 1'b0;
    det_lo = 1'b0;
  end

  always @(negedge clk) begin
    det_hi <= out_vpk > high_vpk;
    det_lo <= out_vpk < low_vpk;
  end

endmodule
