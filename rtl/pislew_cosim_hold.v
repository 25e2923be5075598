// d_cosim wrapper for characterisation: the calibration runs as usual, but the
// enables take fixed codes once READY would rise, for the uncompensated spread
module pislew_cosim_hold #(
    parameter int N_CODE = 4,
    parameter int P_CODE = 2
) (
    input  wire [6:0] din,   // clk rst_n ntrip ptrip mode33 bias_ok vref_ok
    output wire [9:0] dout   // go ready en_n[3:0] en_p[3:0]
);
  wire [9:0] calibrated;
  wire       ready = calibrated[8];

  pislew_cosim logic_as_built (
      .din (din),
      .dout(calibrated)
  );

  assign dout = {calibrated[9:8], ready ? 4'(N_CODE) : 4'd0, ready ? 4'(P_CODE) : 4'd0};
endmodule
