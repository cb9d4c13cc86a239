// -----------------------------------------------------------------------------
// agc_ctrl.sv  gain-control loop logic of the RF VGA
// -----------------------------------------------------------------------------

module agc_ctrl #(
  parameter int RUN_LENGTH  = 12,
  parameter int LOWER_LEAD  = 4,
  parameter int RAISE_COUNT = 9,
  parameter int RISE_COUNT  = 6,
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
  localparam int TALLY_WIDTH = $clog2(RUN_LENGTH);
  localparam int AGE_WIDTH   = $clog2(RUN_LENGTH + 1);
  localparam int RETRY_WIDTH = $clog2(RETRY_COUNT + 1);

  localparam logic [1:0] HOLD  = 2'd0;
  localparam logic [1:0] LOWER = 2'd1;
  localparam logic [1:0] RAISE = 2'd2;

  localparam logic [4:0]             CODE_MAX  = 5'd31;
  localparam logic [RETRY_WIDTH-1:0] RETRY_END = RETRY_WIDTH'(RETRY_COUNT - 1);
  localparam logic [AGE_WIDTH-1:0]   AGE_MAX   = AGE_WIDTH'(RUN_LENGTH);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  // decisions of the last HISTORY clocks that were not blanked, newest in bit 0,
  // and the number of such decisions since the last raise, held at RUN_LENGTH
  logic [HISTORY-1:0]     lowered,  lowered_next;
  logic [HISTORY-1:0]     raised,   raised_next;
  logic [AGE_WIDTH-1:0]   age,      age_next;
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

  function automatic logic [TALLY_WIDTH-1:0] tally_of(input logic [HISTORY-1:0] up);
    tally_of = '0;
    for (int k = 0; k < HISTORY; k++)
      tally_of = tally_of + TALLY_WIDTH'(up[k]);
  endfunction

  logic signed [COUNT_WIDTH-1:0] lead;
  logic        [TALLY_WIDTH-1:0] tally;
  logic                          lower_ready;
  logic                          raise_ready;

  // A lowering needs the lower decisions among the last RUN_LENGTH to lead the
  // raise decisions by LOWER_LEAD. Holds count for neither, so the nulls of a
  // beating envelope cannot keep the loop above the window. Both conditions
  // come from registers, and the flags only select the move.
  assign lead        = lead_of(lowered, raised);
  assign lower_ready = lead >= signed'(COUNT_WIDTH'(LOWER_LEAD - 1));

  // A raise needs no lower decision among the kept ones and, counting itself,
  // RAISE_COUNT raise decisions among them, or RISE_COUNT in the RUN_LENGTH
  // decisions after a raise, while a rise is in progress. Holds count for
  // neither. Two carriers inside the window give at most two raise decisions a
  // beat and are left alone. Under it they give three or four, except at
  // phases where the two highest samples of a beat still read inside the
  // window, and are raised, and the rise goes on at two a beat until a peak
  // over the high threshold ends it. The decision right after a raise raises
  // again only when it completes a run of RUN_LENGTH raise decisions, so a
  // steady weak input still steps at every clock and a beating one at most at
  // every second clock. All conditions come from registers.
  assign tally       = tally_of(raised);
  assign raise_ready = !(|lowered)
                       && (&raised
                           || (age != '0
                               && tally >= TALLY_WIDTH'(((age < AGE_MAX) ? RISE_COUNT : RAISE_COUNT) - 1)));

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  always_comb begin
    lowered_next = lowered;
    raised_next  = raised;
    age_next     = age;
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
      if (code_next > code)
        age_next = '0;
      else if (age != AGE_MAX)
        age_next = age + 1'b1;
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
      age     <= AGE_MAX;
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
      age     <= age_next;
      blank   <= blank_next;
      ceiling <= ceiling_next;
      retry   <= retry_next;
    end
  end

endmodule
