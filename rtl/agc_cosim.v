// -----------------------------------------------------------------------------
// agc_cosim.v  single-vector wrapper of agc_ctrl for d_cosim
// -----------------------------------------------------------------------------

// The pins travel as one input and one output vector because vlnggen reorders
// separate ports. The d_cosim instance lines rely on this bit order.
module agc_cosim (
  input  logic [5:0]  in,
  output logic [15:0] out
);

  agc_ctrl dut (
    .clk    (in[5]),
    .rst_n  (in[4]),
    .det_hi (in[3]),
    .det_lo (in[2]),
    .rssi1  (in[1]),
    .rssi2  (in[0]),
    .code   (out[15:11]),
    .csel   (out[10:7]),
    .fsel   (out[6:0])
  );

endmodule
