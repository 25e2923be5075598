// d_cosim wrapper for characterisation: the calibration runs as usual, but the
// enables take fixed codes once READY would rise, for the uncompensated spread
module pislew_cosim_hold #(
    parameter int N_CODE = 4,
    parameter int P_CODE = 2
) (
    input  wire [6:0] din,   // clk rst_n ntrip ptrip mode33 bias_ok vref_ok
    output wire [9:0] dout   // go ready en_n[3:0] en_p[3:0]
);
  wire       go, ready;
  wire [3:0] en_n, en_p;

  pislew_ctrl ctrl (
      .clk    (din[6]),
      .rst_n  (din[5]),
      .ntrip  (din[4]),
      .ptrip  (din[3]),
      .mode33 (din[2]),
      .bias_ok(din[1]),
      .vref_ok(din[0]),
      .go     (go),
      .en_n   (en_n),
      .en_p   (en_p),
      .ready  (ready)
  );

  wire [3:0] hold_n = ready ? 4'(N_CODE) : 4'd0;
  wire [3:0] hold_p = ready ? 4'(P_CODE) : 4'd0;
  assign dout = {go, ready, hold_n, hold_p};
endmodule
