// d_cosim wrapper: one input and one output vector, since vlnggen reorders ports
module pislew_cosim (
    input  wire [5:0] din,   // clk rst_n ntrip ptrip mode33 bias_ok
    output wire [9:0] dout   // go ready en_n[3:0] en_p[3:0]
);
  wire       go, ready;
  wire [3:0] en_n, en_p;

  pislew_ctrl ctrl (
      .clk    (din[5]),
      .rst_n  (din[4]),
      .ntrip  (din[3]),
      .ptrip  (din[2]),
      .mode33 (din[1]),
      .bias_ok(din[0]),
      .go     (go),
      .en_n   (en_n),
      .en_p   (en_p),
      .ready  (ready)
  );

  assign dout = {go, ready, en_n, en_p};
endmodule
