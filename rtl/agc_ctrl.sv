// -----------------------------------------------------------------------------
// agc_ctrl.sv  gain-control loop logic of the RF VGA
// -----------------------------------------------------------------------------

module agc_ctrl #(
  parameter int RUN_LENGTH  = 12,
  parameter int RETRY_COUNT = 4096,
  parameter bit COARSE_HOLD = 1'b1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       det_hi,
  input  logic       det_lo,
  input  logic       rssi1,
  input  logic       rssi2,
  output logic [4:0] code,
  output logic [3:0] csel,
  output logic [7:1] fsel
);

  localparam int RUN_WIDTH   = $clog2(RUN_LENGTH + 1);
  localparam int RETRY_WIDTH = $clog2(RETRY_COUNT + 1);

  localparam logic [1:0] HOLD  = 2'd0;
  localparam logic [1:0] LOWER = 2'd1;
  localparam logic [1:0] RAISE = 2'd2;

  localparam logic [4:0]             CODE_MAX  = 5'd31;
  localparam logic [RUN_WIDTH-1:0]   RUN_FULL  = RUN_WIDTH'(RUN_LENGTH);
  localparam logic [RETRY_WIDTH-1:0] RETRY_END = RETRY_WIDTH'(RETRY_COUNT - 1);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  logic [1:0]             run_dir,  run_dir_next;
  logic [RUN_WIDTH-1:0]   run_len,  run_len_next;
  logic                   blank,    blank_next;
  logic [4:0]             ceiling,  ceiling_next;
  logic [RETRY_WIDTH-1:0] retry,    retry_next;
  logic [4:0]             code_next;

  logic       rssi;
  logic       lower;
  logic [1:0] decision;

  // decision
  assign rssi  = rssi1 | rssi2;
  assign lower = det_hi | rssi;

  always_comb begin
    if (lower)
      decision = LOWER;
    else if (det_lo)
      decision = RAISE;
    else
      decision = HOLD;
  end

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  always_comb begin
    run_dir_next = run_dir;
    run_len_next = run_len;
    code_next    = code;

    // A blanked clock leaves the run untouched, so a coarse crossing costs one
    // cycle and does not restart the run of equal decisions.
    if (!blank) begin
      if (decision == HOLD) begin
        run_dir_next = HOLD;
        run_len_next = '0;
      end else if (decision == run_dir) begin
        if (run_len != RUN_FULL)
          run_len_next = run_len + 1'b1;
      end else begin
        run_dir_next = decision;
        run_len_next = RUN_WIDTH'(1);
      end

      if (run_len_next == RUN_FULL) begin
        if (decision == LOWER && code != 5'd0)
          code_next = code - 1'b1;
        else if (decision == RAISE && code < ceiling)
          code_next = code + 1'b1;
      end
    end
  end

  assign blank_next = COARSE_HOLD && (code_next[4:3] != code[4:3]);

  // ceiling after an RSSI lowering
  always_comb begin
    ceiling_next = ceiling;
    retry_next   = retry;

    if (rssi && code_next < code) begin
      ceiling_next = code_next;
      retry_next   = '0;
    end else if (ceiling != CODE_MAX) begin
      if (retry == RETRY_END) begin
        ceiling_next = CODE_MAX;
        retry_next   = '0;
      end else begin
        retry_next = retry + 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  // csel and fsel are decoded from code_next and registered, so the switch
  // drivers never see a decode glitch when several code bits change at once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= CODE_MAX;
      csel    <= 4'b1000;
      fsel    <= 7'b1111111;
      run_dir <= HOLD;
      run_len <= '0;
      blank   <= 1'b0;
      ceiling <= CODE_MAX;
      retry   <= '0;
    end else begin
      code    <= code_next;
      csel    <= 4'b0001 << code_next[4:3];
      for (int k = 1; k <= 7; k++)
        fsel[k] <= (3'(k) <= code_next[2:0]);
      run_dir <= run_dir_next;
      run_len <= run_len_next;
      blank   <= blank_next;
      ceiling <= ceiling_next;
      retry   <= retry_next;
    end
  end

endmodule
