// Self-checking bench of the calibration logic around a behavioural model of
// the two PVT detectors. Each case releases reset, lets the detector models
// trip after a set number of CLK cycles (or never, or at once) and checks the
// codes, GO and READY. It ends with "failures = N" and "unknown_outputs = M";
// the second counts outputs left at X or Z after reset.
`timescale 1ns / 1ps

module pislew_ctrl_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       mode33 = 1'b1;
  logic       bias_ok = 1'b0;
  logic       vref_present = 1'b1;
  logic       vref_ok;
  logic       ntrip, ptrip;
  logic       go, ready;
  logic [3:0] en_n, en_p;

  int failures = 0;
  int unknown = 0;

  // detector models: trip a set number of cycles after GO rises, low when GO falls.
  // Without VREF the latch trips only once the ramp passes its input pair's
  // threshold, about 0.6 V against 0.9 V, so at two thirds of the count.
  int n_cycles = 50, p_cycles = 50;
  int go_cycles = 0;
  always @(posedge clk) go_cycles <= go ? go_cycles + 1 : 0;
  assign ntrip = go && (go_cycles >= (vref_present ? n_cycles : n_cycles * 2 / 3));
  assign ptrip = go && (go_cycles >= (vref_present ? p_cycles : p_cycles * 2 / 3));
  assign vref_ok = vref_present;

  pislew_ctrl dut (
      .clk(clk), .rst_n(rst_n), .ntrip(ntrip), .ptrip(ptrip), .mode33(mode33),
      .bias_ok(bias_ok), .vref_ok(vref_ok), .go(go), .en_n(en_n), .en_p(en_p), .ready(ready)
  );

  always #5 clk = ~clk;

  task automatic check(input string what, input logic ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s: go=%b ready=%b en_n=%0d en_p=%0d", what, go, ready, en_n, en_p);
    end
  endtask

  task automatic check_known(input string what);
    if ((^{go, ready, en_n, en_p}) === 1'bx) begin
      unknown++;
      $display("UNKNOWN %s: go=%b ready=%b en_n=%b en_p=%b", what, go, ready, en_n, en_p);
    end
  endtask

  task automatic restart(input int n, input int p, input logic mode);
    rst_n   = 1'b0;
    bias_ok = 1'b0;
    vref_present = 1'b1;
    mode33  = mode;
    n_cycles = n;
    p_cycles = p;
    repeat (3) @(posedge clk);
    #1 check_known("in reset");
    check("reset: legs off, GO and READY low", !go && !ready && en_n == 0 && en_p == 0);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    bias_ok = 1'b1;
  endtask

  task automatic wait_done(input int limit);
    int k = 0;
    while (!ready && k < limit) begin
      @(posedge clk);
      k++;
    end
  endtask

  // the count each side latches: trip cycle plus the synchroniser's two flops
  function automatic int code_of(input int count, input int offset, input int gain);
    int scaled;
    if (count <= offset) return 0;
    scaled = ((count - offset) * gain + 8) / 16;
    return scaled > 15 ? 15 : scaled;
  endfunction

  initial begin
    // GO waits for BIAS_OK
    restart(50, 60, 1'b1);
    bias_ok = 1'b0;
    repeat (20) @(posedge clk);
    check("GO waits for BIAS_OK", !go);
    bias_ok = 1'b1;
    repeat (4) @(posedge clk);
    check("GO after BIAS_OK", go);

    // normal calibration: longer ramp, more legs
    wait_done(300);
    #1 check("READY after calibration", ready && !go);
    check("N code", en_n == code_of(52, dut.N33_OFFSET, dut.N33_GAIN));
    check("P code", en_p == code_of(62, dut.P33_OFFSET, dut.P33_GAIN));
    check("a longer ramp gets more legs", en_p > code_of(52, dut.P33_OFFSET, dut.P33_GAIN));

    // N ramp far past full N drive: the P code gives up steps, down to none
    restart(77, 46, 1'b1);
    wait_done(300);
    #1 check("saturated N: P code traded",
             ready && en_n == 15 && en_p == code_of(48, dut.P33_OFFSET, dut.P33_GAIN)
                                            - code_of(79, dut.TRADE33_OFFSET, dut.TRADE33_GAIN));
    check("saturated N: P steps taken off", en_p < code_of(48, dut.P33_OFFSET, dut.P33_GAIN));
    restart(110, 40, 1'b1);
    wait_done(300);
    #1 check("saturated N: P code held at 0", ready && en_p == 0);
    restart(77, 46, 1'b0);
    wait_done(300);
    #1 check("saturated N, 1.8 V mode: no trade", ready && en_p == code_of(48, dut.P18_OFFSET, dut.P18_GAIN));

    // fast silicon, ramps that end under both maps' offsets: no compensation legs
    restart(dut.N33_OFFSET - 3, dut.N33_OFFSET - 3, 1'b1);
    wait_done(300);
    #1 check("fast corner: codes 0, READY", ready && en_n == 0 && en_p == 0);

    // comparator stuck high: fault, middle code, READY low
    restart(0, 50, 1'b1);
    repeat (200) @(posedge clk);
    #1 check("stuck N comparator: middle N code, READY low", !ready && en_n == 8 && !go);

    // both comparators stuck high: both trip at once
    restart(1, 1, 1'b1);
    repeat (200) @(posedge clk);
    #1 check("both stuck: middle codes, READY low", !ready && en_n == 8 && en_p == 8);

    // VREF missing: plausible counts, but VREF_OK is low
    restart(60, 70, 1'b1);
    vref_present = 1'b0;
    repeat (200) @(posedge clk);
    #1 check("VREF missing: middle codes, READY low", !ready && en_n == 8 && en_p == 8 && !go);

    // weak drive: a side that never trips takes all legs
    restart(1000, 50, 1'b1);
    repeat (200) @(posedge clk);
    #1 check("timeout: all N legs, P calibrated",
             en_n == 15 && en_p == code_of(52, dut.P33_OFFSET, dut.P33_GAIN) && !go);

    // MODE33 changes after calibration: calibrate again, READY low until reset
    restart(50, 50, 1'b0);
    wait_done(300);
    #1 check("1.8 V mode calibrated", ready);
    mode33 = 1'b1;
    repeat (4) @(posedge clk);
    #1 check("MODE33 change drops READY", !ready);
    repeat (200) @(posedge clk);
    #1 check("after recalibration READY stays low", !ready && !go);
    restart(50, 50, 1'b1);
    wait_done(300);
    #1 check("a new reset clears the mode flag", ready);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
