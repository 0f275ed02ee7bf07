// thule_seq: self-test sequencer of Thule-ref.
//
// The self-test runs at every power-up: RST_N's release starts it with no START, and one START
// rising edge after DONE runs it again. A run: guard (BUSY high, monitors still off: a system
// that follows BUSY holds VREF before the comparators' gates kick it, design review R25),
// monitors on, window sample, test mode, zero stimulus, timed recovery in normal mode, window
// check, high-edge check, monitors off and a settle wait with BUSY still high, then DONE with one
// pass/fail bit.
// BUSY falls only after the comparators' input gates have let go of VREF and VREF has settled
// again (review R13). Every output comes straight from a flip-flop. RST_N (asynchronous, active
// low) forces normal mode with BUSY high: TM = TS0 = HC = MON_EN = DONE = PASS = 0, BUSY = 1 (its
// flip-flop is set, the others reset), so that BUSY is high from reset until the power-up run's
// DONE and a reset in the zero state or the restart never shows a dead reference as ready
// (review R24).
//
// Comparator bits: x_lo = 1 when the node is above its low edge, x_hi = 1 when it is
// above its high edge; a node is inside its window when x_lo & !x_hi. The bits and
// START are asynchronous to CLK and pass through two-flop synchronisers; the bits
// are used only at the latch points, each at the end of a wait.
//
// Latched results, all six needed for PASS: win_ok (SAMPLE: every node inside its window),
// test_ok (end of TEST: the same in test mode), zero_ok (end of ZERO: VREF below its low edge
// and VG above its high edge), rec_ok (CHECK: every node inside again after the timed
// recovery), high_ok (end of HIGH: VREF and VA above their high edges, a_hi = r_hi = 1) and
// off_ok (end of OFF: every bit low, as the comparators hold their outputs low while the
// monitors are off). off_ok is the check of the monitor itself: a comparator whose output is
// stuck high reads like a good one in every state with the monitors on (x_lo of a node inside
// its window, g_lo in the zero state), and only the off state shows it. high_ok is its
// counterpart for VREF's and VA's high-edge comparators stuck low (design review R22): no other
// state takes VREF or VA above its high edge, so without it such a comparator reads like a good
// one. In HIGH the sequencer raises HC, which holds the threshold string's tap t3 at VSS
// (cells/win_string.spice): the taps above it fall to (k - 0.45) / 0.55 of VDD, VREF's high
// edge to 0.42 VDD and VA's to 0.20 VDD, well under VREF and VA, while the reference runs in
// normal mode. VG's high-edge bit is not read there (VG may sit at 0.23 V, near its lowered
// edge of 0.15 VDD); g_hi stuck low already fails the zero check.
//
// Waits are counts of CLK cycles (1 MHz nominal).
//
// W_GUARD: BUSY high with the monitors off before MON_EN rises, for the system to take hold of
// VREF while it is still clean (R25). The comparators' kick at MON_EN's rise is 17.6 to 24.2 mV
// (rerun bench, 2 pF, five corners, 2026-12-25, bgr's leaves extracted, the monitor's
// schematic); in the 8 cycles before it VREF moved by 9 uV or less there (row guard_move).
// 8 cycles give a system clocked from the same 1 MHz several edges to hold VREF; nothing in
// the reference needs them.
//
// W_ON: after RST_N's release at VDD = 1.62 V, GUARD and ON give the reference 72 us to start
// before SAMPLE: the slowest start-up with 20 pF is 37.8 us from VDD reaching 1.62 V (row
// startup_20p, clean-clone CI run of commit d815051, bgr's leaves extracted); the power-up
// self-test passes after the 10 us and the 1 ms ramp at the five corners with 2 pF and 20 pF
// (row powerup_selftest, the same run).
//
// W_RESTART: the zero state ends straight into normal mode and CHECK reads the bits through the
// two synchroniser flops, so every node must be inside its window W_RESTART - 1 cycles after
// TS0 falls. The slowest good restart (TS0's fall to all six bits reading inside, selftest
// bench's t_restart_us, bgr's leaves extracted, the monitor's schematic, the sequencer's gates)
// is 32.66 us: fs, passives high, -40 C, 1.98 V, 20 pF, in the crossing run of commit 97f3369
// (docs/crossings.md; 26.36 us with 2 pF). At the five corners (development run of the sign-off
// configuration's selftest rows, 2026-12-25) it is 29.09 us, ss_cold with 20 pF over 20 seeds
// (27.01 us at fs_hot with 20 pF, 25.38 us over seeds with 2 pF, 9.76 us at the fastest,
// ss_hot). The project's rows restart_time* and their crossing and seed rows hold it under
// 37 us, and 48 cycles give 47 us: 1.27 times the rows' limit, room for a CLK up to 27% fast,
// and 1.44 times the slowest good restart. A fault that slows the restart past 47 us (the
// specification's start-up is 50 us) reads fail (design review R20).
//
// W_HIGH: VREF's and VA's high-edge bits read high 0.095 to 0.153 us after HC rises (selftest
// bench's t_high_us, development run of the sign-off configuration's selftest rows, 2026-12-25:
// five corners, both ramps and loads, 160 seeds; bgr's leaves extracted, the monitor's
// schematic). The latch at HIGH's last cycle reads the bits of W_HIGH - 2 cycles after HC's
// rise; 8 cycles leave 6 us, 39 times the slowest, and the project row high_time holds the
// figure under 3 us.
//
// W_OFF: when MON_EN falls, the six comparator input gates kick VREF (a node of about
// 200 kohm) by up to -36 and +15 mV (2 pF load; 20 pF: -4 and +2 mV), and the loop rings
// for a few us. In the selftest bench with W_OFF = 64 (2026-12-24; tt, ss_cold and ff_hot,
// each with 2 pF and 20 pF on VREF) VREF came within 2 mV of its final value at most
// 5.4 us after MON_EN fell (ff_hot, 2 pF; tt 5.2, ss_cold 4.3; 20 pF 0.1 to 2.7 us) and
// within 0.2 mV by 15.0 us (ff_hot, 20 pF). 16 cycles at 1 MHz: three times the slowest
// 2 mV settling, and 0.2 mV at every corner and load. With the guard and the power-up run
// (2026-12-25, development runs, bgr's leaves extracted, the monitor's schematic): VREF within
// 0.394 mV of its final value from BUSY's fall on (selftest bench, tt, 20 pF; 0.036 mV with
// 2 pF) and within 0.225 mV at the five corners after a reset in the zero state or the
// restart (rerun bench, 2 pF, fs_hot).

module thule_seq #(
    parameter int unsigned W_GUARD   = 8,   // BUSY high, monitors off (see above)
    parameter int unsigned W_ON      = 64,  // monitors settle; the reference has started (see above)
    parameter int unsigned W_TEST    = 16,  // test mode (OPN on VTS) settles
    parameter int unsigned W_ZERO    = 32,  // zero stimulus: VREF falls, VG rails high
    parameter int unsigned W_RESTART = 48,  // every good part restarts, a slow one does not (see above)
    parameter int unsigned W_HIGH    = 8,   // high edges lowered: VREF and VA read above them
    parameter int unsigned W_OFF     = 16   // monitors off, BUSY high: VREF settles (see below)
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic START,
    input  logic a_lo,
    input  logic a_hi,
    input  logic r_lo,
    input  logic r_hi,
    input  logic g_lo,
    input  logic g_hi,
    output logic MON_EN,
    output logic TM,
    output logic TS0,
    output logic HC,
    output logic BUSY,
    output logic DONE,
    output logic PASS
);

  function automatic int unsigned max2(input int unsigned x, input int unsigned y);
    max2 = (x > y) ? x : y;
  endfunction

  // Counter width: holds the longest wait minus one.
  localparam int unsigned W_MAX = max2(max2(max2(W_ON, W_TEST), max2(W_ZERO, W_RESTART)),
                                       max2(max2(W_OFF, W_GUARD), W_HIGH));
  localparam int unsigned CW = (W_MAX > 2) ? $clog2(W_MAX) : 1;

  typedef enum logic [3:0] {
    S_GUARD   = 4'd0,
    S_ON      = 4'd1,
    S_SAMPLE  = 4'd2,
    S_TEST    = 4'd3,
    S_ZERO    = 4'd4,
    S_RESTART = 4'd5,
    S_CHECK   = 4'd6,
    S_HIGH    = 4'd7,
    S_OFF     = 4'd8,
    S_DONE    = 4'd9
  } state_t;

  // ---- synchronisers -------------------------------------------------------
  // START: two flops, then the edge register. All reset to 0, so a START that is already
  // high when RST_N rises reads as a rising edge, which comes during the power-up run and,
  // like every START edge while BUSY is high, is ignored.
  logic start_m, start_s, start_d;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_m <= 1'b0;
      start_s <= 1'b0;
      start_d <= 1'b0;
    end else begin
      start_m <= START;
      start_s <= start_m;
      start_d <= start_s;
    end
  end
  wire start_rise = start_s & ~start_d;

  // Comparator bits: two flops each, order {a_lo, a_hi, r_lo, r_hi, g_lo, g_hi}.
  logic [5:0] bits_m, bits_s;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      bits_m <= '0;
      bits_s <= '0;
    end else begin
      bits_m <= {a_lo, a_hi, r_lo, r_hi, g_lo, g_hi};
      bits_s <= bits_m;
    end
  end
  wire a_in   = bits_s[5] & ~bits_s[4];
  wire r_in   = bits_s[3] & ~bits_s[2];
  wire g_in   = bits_s[1] & ~bits_s[0];
  wire all_in = a_in & r_in & g_in;
  // Zero state: VREF below its low edge and VG above its high edge.
  wire zero_seen = ~bits_s[3] & bits_s[0];
  // HIGH: VREF and VA above their lowered high edges.
  wire high_seen = bits_s[4] & bits_s[2];

  // ---- state and wait counter -------------------------------------------------
  state_t state, state_n;
  logic [CW-1:0] cnt, cnt_n;
  wire last = (cnt == '0);

  // Counter value on entry to a state: its wait minus one (SAMPLE and CHECK last one cycle).
  function automatic logic [CW-1:0] load(input state_t s);
    case (s)
      S_GUARD:   load = CW'(W_GUARD - 1);
      S_ON:      load = CW'(W_ON - 1);
      S_TEST:    load = CW'(W_TEST - 1);
      S_ZERO:    load = CW'(W_ZERO - 1);
      S_RESTART: load = CW'(W_RESTART - 1);
      S_HIGH:    load = CW'(W_HIGH - 1);
      S_OFF:     load = CW'(W_OFF - 1);
      default:   load = '0;
    endcase
  endfunction

  always_comb begin
    state_n = state;
    case (state)
      S_GUARD:   if (last) state_n = S_ON;
      S_ON:      if (last) state_n = S_SAMPLE;
      S_SAMPLE:  state_n = S_TEST;
      S_TEST:    if (last) state_n = S_ZERO;
      S_ZERO:    if (last) state_n = S_RESTART;
      S_RESTART: if (last) state_n = S_CHECK;
      S_CHECK:   state_n = S_HIGH;
      S_HIGH:    if (last) state_n = S_OFF;
      S_OFF:     if (last) state_n = S_DONE;
      S_DONE:    if (start_rise) state_n = S_GUARD;
      default:   state_n = S_GUARD;
    endcase
    cnt_n = (state_n != state) ? load(state_n) : (last ? cnt : cnt - 1'b1);
  end

  // ---- latched results ----------------------------------------------------------
  logic win_ok, test_ok, zero_ok, rec_ok, high_ok, off_ok;
  logic win_ok_n, test_ok_n, zero_ok_n, rec_ok_n, high_ok_n, off_ok_n;
  always_comb begin
    win_ok_n  = (state == S_SAMPLE) ? all_in : win_ok;
    test_ok_n = (state == S_TEST && last) ? all_in : test_ok;
    zero_ok_n = (state == S_ZERO && last) ? zero_seen : zero_ok;
    rec_ok_n  = (state == S_CHECK) ? all_in : rec_ok;
    high_ok_n = (state == S_HIGH && last) ? high_seen : high_ok;
    // W_OFF cycles after MON_EN fell: the synchronisers have long passed the held-low bits.
    off_ok_n  = (state == S_OFF && last) ? (bits_s == '0) : off_ok;
  end

  // ---- registered outputs, decoded from the next state -------------------------
  // GUARD and OFF: monitors off (normal mode) with BUSY high.
  wire busy_n = (state_n != S_DONE);
  wire mon_n  = busy_n && (state_n != S_GUARD) && (state_n != S_OFF);
  wire tm_n   = (state_n == S_TEST) || (state_n == S_ZERO);
  wire ts0_n  = (state_n == S_ZERO);
  wire hc_n   = (state_n == S_HIGH);
  wire done_n = (state_n == S_DONE);
  wire pass_n = done_n & win_ok_n & test_ok_n & zero_ok_n & rec_ok_n & high_ok_n & off_ok_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state   <= S_GUARD;  // the power-up run starts on RST_N's release
      cnt     <= load(S_GUARD);
      win_ok  <= 1'b0;
      test_ok <= 1'b0;
      zero_ok <= 1'b0;
      rec_ok  <= 1'b0;
      high_ok <= 1'b0;
      off_ok  <= 1'b0;
      MON_EN  <= 1'b0;
      BUSY    <= 1'b1;
      TM      <= 1'b0;
      TS0     <= 1'b0;
      HC      <= 1'b0;
      DONE    <= 1'b0;
      PASS    <= 1'b0;
    end else begin
      state   <= state_n;
      cnt     <= cnt_n;
      win_ok  <= win_ok_n;
      test_ok <= test_ok_n;
      zero_ok <= zero_ok_n;
      rec_ok  <= rec_ok_n;
      high_ok <= high_ok_n;
      off_ok  <= off_ok_n;
      MON_EN  <= mon_n;
      BUSY    <= busy_n;
      TM      <= tm_n;
      TS0     <= ts0_n;
      HC      <= hc_n;
      DONE    <= done_n;
      PASS    <= pass_n;
    end
  end

endmodule
