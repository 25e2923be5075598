// Pislew start-up calibration controller.
//
// After RESETn is released and BIAS_OK is seen, GO starts both PVT detector
// ramps and we count CLK cycles until each trip output rises. Each count is
// mapped with MODE33 to a 4-bit leg code (a long ramp means weak silicon, so
// more legs), and READY rises once the enables have settled. Until then the
// compensation legs are off and PAD follows DATA on the base legs. In the 3.3 V
// mode an N ramp that runs past full N drive also takes P legs off, so that the
// rise slows with a fall that cannot reach its aim. A ramp with VREF missing
// (VREF_OK low) or a count too short to be real is a calibration fault: the
// middle code is used and READY stays low.

module pislew_ctrl #(
    parameter int unsigned COUNT_BITS = 8,
    parameter int unsigned TIMEOUT    = 128,  // cycles of CLK
    parameter int unsigned MIN_COUNT  = 16,   // shortest plausible ramp
    parameter int unsigned SETTLE     = 4,    // cycles for enables to settle
    parameter logic [3:0]  MID_CODE   = 4'd8,
    // Count-to-code maps: code = (count - offset) * gain / 16, saturated.
    // The P maps were fitted from the corner runs by pislew.codemap (the ramp
    // counts of the whole circuit against the slew tables of the stage). The
    // N maps were refitted by pislew.codemap.fit when the N ramp capacitor
    // moved to VSS, to give each corner within one code the N code it had
    // before (the old fit's offsets less two to three counts, for one more N
    // code at ss_cold, where the P side saturates), with counts from the
    // detector bench.
    parameter int unsigned N33_OFFSET = 20,
    parameter int unsigned N33_GAIN   = 7,
    parameter int unsigned P33_OFFSET = 34,
    parameter int unsigned P33_GAIN   = 5,
    parameter int unsigned N18_OFFSET = 18,
    parameter int unsigned N18_GAIN   = 5,
    parameter int unsigned P18_OFFSET = 36,
    parameter int unsigned P18_GAIN   = 5,
    // P steps given up in the 3.3 V mode: the N count mapped with
    // TRADE33_OFFSET and TRADE33_GAIN, one step for every eight counts past
    // the 54 at which every N leg is on (ss_cold counts 60, ss_hot 79). There
    // the fall stays slow whatever VDDIO does, and at high VDDIO the rise ran
    // ahead of it. Set from runs at ss_hot with the codes held, and at ss_cold.
    parameter int unsigned TRADE33_OFFSET = 54,
    parameter int unsigned TRADE33_GAIN   = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ntrip,
    input  logic       ptrip,
    input  logic       mode33,
    input  logic       bias_ok,
    input  logic       vref_ok,
    output logic       go,
    output logic [3:0] en_n,
    output logic [3:0] en_p,
    output logic       ready
);

  typedef enum logic [2:0] {
    S_RESET,
    S_WAIT_BIAS,
    S_RAMP,
    S_SETTLE,
    S_DONE
  } state_t;

  state_t state;

  // reset synchroniser: asynchronous assert, synchronous release
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  wire rst_core_n = rst_sync[1];

  // input synchronisers
  logic [1:0] ntrip_s, ptrip_s, mode_s, bias_s, vref_s;
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      ntrip_s <= '0;
      ptrip_s <= '0;
      mode_s  <= '0;
      bias_s  <= '0;
      vref_s  <= '0;
    end else begin
      ntrip_s <= {ntrip_s[0], ntrip};
      ptrip_s <= {ptrip_s[0], ptrip};
      mode_s  <= {mode_s[0], mode33};
      bias_s  <= {bias_s[0], bias_ok};
      vref_s  <= {vref_s[0], vref_ok};
    end
  end
  wire ntrip_q  = ntrip_s[1];
  wire ptrip_q  = ptrip_s[1];
  wire mode_q   = mode_s[1];
  wire bias_q   = bias_s[1];
  wire vref_q   = vref_s[1];

  // count to code
  // A count under MIN_COUNT (comparator stuck high, VREF missing) is a fault:
  // middle code, READY low. A side that never trips keeps all legs. The map,
  // ((count - offset) * gain + 8) / 16 held to 0..15, takes two steps: the
  // count past the offset, then its scaling.
  function automatic logic [COUNT_BITS-1:0] past(input logic [COUNT_BITS-1:0] count,
                                                 input int unsigned offset);
    if (32'(count) <= offset) return '0;
    return COUNT_BITS'(32'(count) - offset);
  endfunction

  function automatic logic [3:0] scale(input logic [COUNT_BITS-1:0] over,
                                       input int unsigned gain);
    int unsigned scaled;
    scaled = (32'(over) * gain + 8) / 16;
    if (scaled > 15) return 4'd15;
    return 4'(scaled);
  endfunction

  logic [COUNT_BITS-1:0] count, count_n, count_p;
  logic                  done_n, done_p;
  logic                  mode_cal;     // MODE33 as seen when the ramps started
  logic                  mode_moved;   // MODE33 changed after a calibration
  logic                  fault;
  logic                  vref_lost;    // VREF_OK seen low during the ramps
  logic [$clog2(SETTLE+1)-1:0] settle_count;

  wire timed_out = (count >= COUNT_BITS'(TIMEOUT));

  logic [COUNT_BITS-1:0] past_n_q, past_p_q, past_t_q;
  logic [3:0] map_n_q, map_p_q, trade_q;
  logic [3:0] code_n, code_p, trade;
  logic       fault_n, fault_p;

  // The maps run in two register stages ahead of the fault and timeout
  // choices and the P trade, since the whole of it in one clock period missed
  // setup at the slow corner. They lag the counts by two cycles, so SETTLE's
  // first load can be stale; it loads on each of its cycles.
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      past_n_q <= '0;
      past_p_q <= '0;
      past_t_q <= '0;
      map_n_q  <= '0;
      map_p_q  <= '0;
      trade_q  <= '0;
    end else begin
      past_n_q <= mode_cal ? past(count_n, N33_OFFSET) : past(count_n, N18_OFFSET);
      past_p_q <= mode_cal ? past(count_p, P33_OFFSET) : past(count_p, P18_OFFSET);
      past_t_q <= mode_cal ? past(count_n, TRADE33_OFFSET) : '0;
      map_n_q  <= mode_cal ? scale(past_n_q, N33_GAIN) : scale(past_n_q, N18_GAIN);
      map_p_q  <= mode_cal ? scale(past_p_q, P33_GAIN) : scale(past_p_q, P18_GAIN);
      trade_q  <= scale(past_t_q, TRADE33_GAIN);
    end
  end

  always_comb begin
    fault_n = vref_lost || (done_n && (count_n < COUNT_BITS'(MIN_COUNT)));
    fault_p = vref_lost || (done_p && (count_p < COUNT_BITS'(MIN_COUNT)));

    // P steps traded for a saturated N side
    trade = (done_n && !fault_n) ? trade_q : 4'd0;

    if (fault_n)      code_n = MID_CODE;
    else if (!done_n) code_n = 4'hf;
    else              code_n = map_n_q;

    if (fault_p)      code_p = MID_CODE;
    else if (!done_p) code_p = 4'hf;
    else              code_p = (map_p_q > trade) ? map_p_q - trade : 4'd0;
  end

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      state        <= S_RESET;
      go           <= 1'b0;
      ready        <= 1'b0;
      en_n         <= '0;
      en_p         <= '0;
      count        <= '0;
      count_n      <= '0;
      count_p      <= '0;
      done_n       <= 1'b0;
      done_p       <= 1'b0;
      mode_cal     <= 1'b0;
      mode_moved   <= 1'b0;
      fault        <= 1'b0;
      vref_lost    <= 1'b0;
      settle_count <= '0;
    end else begin
      case (state)
        S_RESET: begin
          state <= S_WAIT_BIAS;
        end

        S_WAIT_BIAS: begin
          count     <= '0;
          done_n    <= 1'b0;
          done_p    <= 1'b0;
          vref_lost <= 1'b0;
          if (bias_q) begin
            go       <= 1'b1;
            mode_cal <= mode_q;
            state    <= S_RAMP;
          end
        end

        S_RAMP: begin
          count <= count + 1'b1;
          if (!vref_q) vref_lost <= 1'b1;
          if (ntrip_q && !done_n) begin
            done_n  <= 1'b1;
            count_n <= count;
          end
          if (ptrip_q && !done_p) begin
            done_p  <= 1'b1;
            count_p <= count;
          end
          if ((done_n && done_p) || timed_out) begin
            go           <= 1'b0;
            settle_count <= '0;
            state        <= S_SETTLE;
          end
        end

        S_SETTLE: begin
          en_n  <= code_n;
          en_p  <= code_p;
          fault <= fault_n || fault_p;
          settle_count <= settle_count + 1'b1;
          if (settle_count == SETTLE[$bits(settle_count)-1:0]) state <= S_DONE;
        end

        S_DONE: begin
          // A MODE33 change recalibrates but keeps READY low until the next
          // reset, since a code taken while VDDIO still ramps is suspect.
          ready <= !fault && !mode_moved;
          if (mode_q != mode_cal) begin
            mode_moved <= 1'b1;
            ready      <= 1'b0;
            state      <= S_WAIT_BIAS;
          end
        end

        default: state <= S_RESET;
      endcase
    end
  end

endmodule
