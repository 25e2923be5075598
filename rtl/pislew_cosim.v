// d_cosim wrapper: one input and one output vector, since vlnggen reorders ports
module pislew_cosim (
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

  assign dout = {go, ready, en_n, en_p};
endmodule
