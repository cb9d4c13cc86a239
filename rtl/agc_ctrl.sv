// -----------------------------------------------------------------------------
// agc_ctrl.sv  gain-control loop logic of the RF VGA
// -----------------------------------------------------------------------------

module agc_ctrl #(
  parameter int RUN_LENGTH  = 12,
  parameter int LOWER_LEAD  = 4,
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

  localparam int HISTORY     = RUN_LENGTH - 1;
  localparam int COUNT_WIDTH = $clog2(RUN_LENGTH + 1) + 1;
  localparam int RETRY_WIDTH = $clog2(RETRY_COUNT + 1);

  localparam logic [1:0] HOLD  = 2'd0;
  localparam logic [1:0] LOWER = 2'd1;
  localparam logic [1:0] RAISE = 2'd2;

  localparam logic [4:0]             CODE_MAX  = 5'd31;
  localparam logic [RETRY_WIDTH-1:0] RETRY_END = RETRY_WIDTH'(RETRY_COUNT - 1);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  // decisions of the last HISTORY clocks that were not blanked, newest in bit 0
  logic [HISTORY-1:0]     lowered,  lowered_next;
  logic [HISTORY-1:0]     raised,   raised_next;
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
  // Counts of the history
  // ---------------------------------------------------------------------------
  function automatic logic signed [COUNT_WIDTH-1:0] lead_of(input logic [HISTORY-1:0] down,
                                                           input logic [HISTORY-1:0] up);
    lead_of = '0;
    for (int k = 0; k < HISTORY; k++)
      lead_of = lead_of + COUNT_WIDTH'(down[k]) - COUNT_WIDTH'(up[k]);
  endfunction

  logic signed [COUNT_WIDTH-1:0] lead;
  logic                          lower_ready;
  logic                          raise_ready;

  // A lowering needs the lower decisions among the last RUN_LENGTH to lead the
  // raise decisions by LOWER_LEAD. Holds count for neither, so the nulls of a
  // beating envelope cannot keep the loop above the window. Both conditions
  // come from registers, and the flags only select the move.
  assign lead        = lead_of(lowered, raised);
  assign lower_ready = lead >= signed'(COUNT_WIDTH'(LOWER_LEAD - 1));

  // A raise needs RUN_LENGTH raise decisions in a row.
  assign raise_ready = &raised;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  always_comb begin
    lowered_next = lowered;
    raised_next  = raised;
    code_next    = code;

    // A blanked clock leaves the history untouched, so a coarse crossing costs
    // one cycle and does not restart the count.
    if (!blank) begin
      lowered_next = (lowered << 1) | HISTORY'(decision == LOWER);
      raised_next  = (raised << 1)  | HISTORY'(decision == RAISE);

      if (decision == LOWER && lower_ready && code != 5'd0)
        code_next = code - 1'b1;
      else if (decision == RAISE && raise_ready && code < ceiling)
        code_next = code + 1'b1;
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
      lowered <= '0;
      raised  <= '0;
      blank   <= 1'b0;
      ceiling <= CODE_MAX;
      retry   <= '0;
    end else begin
      code    <= code_next;
      csel    <= 4'b0001 << code_next[4:3];
      for (int k = 1; k <= 7; k++)
        fsel[k] <= (3'(k) <= code_next[2:0]);
      lowered <= lowered_next;
      raised  <= raised_next;
      blank   <= blank_next;
      ceiling <= ceiling_next;
      retry   <= retry_next;
    end
  end

endmodule
