// -----------------------------------------------------------------------------
// logic_reset_tb.sv  unknown AGC outputs after reset, RTL and gates
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset_tb;

  localparam int DUTS = 4;

  // every input starts unknown
  logic clk = 1'b0;
  logic clock_on;
  logic rst_early_n;
  logic rst_late_n;
  logic det_hi;
  logic det_lo;
  logic rssi1;
  logic rssi2;

  // The early pair sees no clock until clock_on, the late pair sees the
  // clock from time zero and its reset only after three edges.
  logic clk_early;
  assign clk_early = clock_on ? clk : 1'bx;

  always #25 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Devices under test
  // ---------------------------------------------------------------------------
  logic [4:0] code [0:DUTS-1];
  logic [3:0] csel [0:DUTS-1];
  logic [7:1] fsel [0:DUTS-1];

  agc_ctrl rtl_early (
    .clk(clk_early), .rst_n(rst_early_n), .det_hi(det_hi), .det_lo(det_lo), .rssi1(rssi1), .rssi2(rssi2),
    .code(code[0]), .csel(csel[0]), .fsel(fsel[0])
  );

  agc_ctrl_gates gates_early (
    .clk(clk_early), .rst_n(rst_early_n), .det_hi(det_hi), .det_lo(det_lo), .rssi1(rssi1), .rssi2(rssi2),
    .code(code[1]), .csel(csel[1]), .fsel(fsel[1])
  );

  agc_ctrl rtl_late (
    .clk(clk), .rst_n(rst_late_n), .det_hi(det_hi), .det_lo(det_lo), .rssi1(rssi1), .rssi2(rssi2),
    .code(code[2]), .csel(csel[2]), .fsel(fsel[2])
  );

  agc_ctrl_gates gates_late (
    .clk(clk), .rst_n(rst_late_n), .det_hi(det_hi), .det_lo(det_lo), .rssi1(rssi1), .rssi2(rssi2),
    .code(code[3]), .csel(csel[3]), .fsel(fsel[3])
  );

  // ---------------------------------------------------------------------------
  // Inspection
  // ---------------------------------------------------------------------------
  int unknown_outputs = 0;
  int inspections     = 0;

  function automatic string dut_name(input int n);
    case (n)
      0:       return "rtl_early";
      1:       return "gates_early";
      2:       return "rtl_late";
      default: return "gates_late";
    endcase
  endfunction

  function automatic int unknown_bits(input logic [15:0] word);
    int count;
    count = 0;
    for (int k = 0; k < 16; k++)
      count += int'($isunknown(word[k]));
    return count;
  endfunction

  // first and last are the devices inspected
  task automatic inspect(input string when, input int first, input int last);
    int count;
    for (int n = first; n <= last; n++) begin
      count = unknown_bits({code[n], csel[n], fsel[n]});
      inspections++;
      unknown_outputs += count;
      if (count != 0)
        $display("UNKNOWN %s, %s: %0d bits (code %b csel %b fsel %b)", when, dut_name(n), count,
                 code[n], csel[n], fsel[n]);
    end
  endtask

  task automatic cycles(input string when, input int count);
    repeat (count) begin
      @(negedge clk);
      inspect(when, 0, DUTS - 1);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    // Reset falls from unknown 1 ns in, so every register sees the edge
    // whatever the order of the processes at time zero.
    #1 rst_early_n = 1'b0;
    #4 inspect("power-up, reset asserted, no clock", 0, 1);

    // late pair: clock running, reset asserted after three edges
    #150 rst_late_n = 1'b0;
    #1 inspect("power-up, clock running, reset asserted late", 2, 3);

    // early pair: clock starts while reset is held and the inputs are unknown
    @(negedge clk);
    clock_on = 1'b1;
    cycles("power-up, reset held, clock running", 5);

    // Release with det_hi high and known inputs, between clock edges. A run
    // already under way at release shows a register that reset left unknown.
    det_hi = 1'b1;
    det_lo = 1'b0;
    rssi1  = 1'b0;
    rssi2  = 1'b0;
    #10;
    rst_early_n = 1'b1;
    rst_late_n  = 1'b1;
    cycles("after release, det_hi high", 20);

    // raising ahead of any RSSI lowering reads the ceiling
    det_hi = 1'b0;
    det_lo = 1'b1;
    cycles("raising after release", 20);

    // lowering run, then reset mid-move
    det_hi = 1'b1;
    det_lo = 1'b0;
    cycles("lowering", 16);
    #10;
    rst_early_n = 1'b0;
    rst_late_n  = 1'b0;
    #1 inspect("reset asserted mid-move", 0, DUTS - 1);
    cycles("reset held mid-move", 2);
    #10;
    rst_early_n = 1'b1;
    rst_late_n  = 1'b1;
    cycles("after second release, det_hi high", 20);

    // RSSI lowering and a ceiling, then raising
    det_hi = 1'b0;
    rssi1  = 1'b1;
    cycles("rssi1 lowering", 14);
    rssi1  = 1'b0;
    det_lo = 1'b1;
    cycles("raising under the ceiling", 20);

    $display("%0d inspections of %0d output bits", inspections, 16);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
