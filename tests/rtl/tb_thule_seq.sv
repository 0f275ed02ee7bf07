// Self-checking Icarus bench of rtl/thule_seq.sv at its product waits (GUARD 8, ON 64,
// TEST 16, ZERO 32, RESTART 48, HIGH 8, OFF 16). A run starts at RST_N's release (the power-up run,
// no START) and at each START rising edge in DONE; BUSY is high from RST_N's fall to DONE.
//
// A behavioural model of the monitored reference answers the sequencer's controls with
// the six comparator bits, asynchronously to CLK:
//   MON_EN = 0              all bits 0 (comparators held low while off)
//   first 5 us of MON_EN    all bits 0 (monitors settling)
//   normal and test mode    every node inside its window: x_lo = 1, x_hi = 0
//   zero state (TS0)        3 us after TS0 rises: VA and VREF near 0 (a_lo = r_lo = 0),
//                           VG at the rail (g_lo = g_hi = 1); kept until REC_US after TS0 falls
//   high-edge check (HC)    VREF and VA above their lowered high edges: every bit 1 but g_hi
// Faults, one at a time, each aimed at one latch:
//   F_WIN        VREF above its high edge before the test mode (r_hi = 1)     -> win_ok = 0
//   F_WIN_EARLY  the same, only for the first 40 us of ON                     -> still a pass
//   F_TEST       VA below its low edge in test mode (a_lo = 0)                -> test_ok = 0
//   F_ZERO_G     VG does not rail in the zero state (g_hi = 0)                -> zero_ok = 0
//   F_ZERO_R     VREF does not fall in the zero state (r_lo = 1)              -> zero_ok = 0
//   F_REC        recovery takes 50 us, longer than RESTART (48 us) less 1 us  -> rec_ok = 0
//   F_OFF        g_lo stuck high, also while the monitors are off              -> off_ok = 0
//   F_HIGH_R     r_hi stuck low                                                -> high_ok = 0
//   F_HIGH_A     a_hi stuck low                                                -> high_ok = 0
// Every run also checks the end of the test (review R13): MON_EN falls N_OFF cycles before
// BUSY falls, DONE rises on the edge where BUSY falls, and in between MON_EN = 0 with BUSY
// high and the core in normal mode (TM = TS0 = 0); and its start (R25): BUSY rises N_GUARD
// cycles before MON_EN.
// Closing line: "N passed, N failed"; exit status 1 on any failure.

`timescale 1ns / 1ps

module tb_thule_seq;

  localparam int T_CLK = 1000;  // 1 MHz
  localparam int N_GUARD = 8, N_ON = 64, N_TEST = 16, N_ZERO = 32, N_RESTART = 48, N_HIGH = 8;
  localparam int N_OFF = 16;
  localparam logic [6:0] RESET_OUT = 7'b0000100;  // {MON_EN, TM, TS0, HC, BUSY, DONE, PASS} in reset

  logic CLK = 1'b0;
  logic RST_N, START;
  logic a_lo, a_hi, r_lo, r_hi, g_lo, g_hi;
  wire MON_EN, TM, TS0, HC, BUSY, DONE, PASS;

  thule_seq dut (
      .CLK(CLK), .RST_N(RST_N), .START(START),
      .a_lo(a_lo), .a_hi(a_hi), .r_lo(r_lo), .r_hi(r_hi), .g_lo(g_lo), .g_hi(g_hi),
      .MON_EN(MON_EN), .TM(TM), .TS0(TS0), .HC(HC), .BUSY(BUSY), .DONE(DONE), .PASS(PASS)
  );

  always #(T_CLK / 2) CLK = ~CLK;  // rising edges at 500, 1500, ... ns

  int n_pass = 0, n_fail = 0;

  // Up to 400 clock edges for DONE; a run that never ends fails at its DONE check.
  task automatic wait_done();
    int k;
    k = 0;
    while (DONE !== 1'b1 && k < 400) begin
      @(posedge CLK);
      k++;
    end
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  // ---- reference and monitor model -----------------------------------------------
  enum {F_NONE, F_WIN, F_WIN_EARLY, F_TEST, F_ZERO_G, F_ZERO_R, F_REC, F_OFF, F_HIGH_R, F_HIGH_A}
      fault = F_NONE;
  int rec_us = 20;
  longint t_mon = 0, t_ts0_up = 0, t_ts0_dn = 0;
  bit seen_tm = 0, collapsed = 0;

  always @(posedge MON_EN) begin
    t_mon = $time;
    seen_tm = 0;
  end
  always @(posedge TM) seen_tm = 1;
  always @(posedge TS0) t_ts0_up = $time;
  always @(negedge TS0) t_ts0_dn = $time;

  // Bits change 130 ns after each quarter of the clock period: never on a clock edge.
  initial begin
    {a_lo, a_hi, r_lo, r_hi, g_lo, g_hi} = '0;
    #130;
    forever begin
      int rec;
      rec = (fault == F_REC) ? 50 : rec_us;
      if (TS0 === 1'b1 && $time - t_ts0_up >= 3000) collapsed = 1;
      if (TS0 !== 1'b1 && collapsed && $time - t_ts0_dn >= rec * 1000) collapsed = 0;
      if (MON_EN !== 1'b1 || $time - t_mon < 5000) begin
        {a_lo, a_hi, r_lo, r_hi, g_lo, g_hi} = '0;
      end else if (collapsed) begin
        {a_lo, a_hi} = 2'b00;
        {r_lo, r_hi} = (fault == F_ZERO_R) ? 2'b10 : 2'b00;
        {g_lo, g_hi} = (fault == F_ZERO_G) ? 2'b10 : 2'b11;
      end else if (HC === 1'b1) begin
        {a_lo, a_hi, r_lo, r_hi, g_lo, g_hi} = 6'b11_11_10;
      end else begin
        {a_lo, a_hi, r_lo, r_hi, g_lo, g_hi} = 6'b10_10_10;
        if (fault == F_WIN && !seen_tm) r_hi = 1;
        if (fault == F_WIN_EARLY && !seen_tm && $time - t_mon < 40000) r_hi = 1;
        if (fault == F_TEST && TM === 1'b1 && TS0 !== 1'b1) a_lo = 0;
      end
      if (fault == F_OFF) g_lo = 1;
      if (fault == F_HIGH_R) r_hi = 0;
      if (fault == F_HIGH_A) a_hi = 0;
      #250;
    end
  end

  // ---- end of the test: times of MON_EN's fall, BUSY's fall and DONE's rise ------------
  longint t_men_dn = -1, t_busy_dn = -1, t_done_up = -1;
  always @(negedge MON_EN) t_men_dn = $time;
  always @(negedge BUSY) t_busy_dn = $time;
  always @(posedge DONE) t_done_up = $time;

  // One run's end, from the times above (all after t0, the run's START).
  task automatic check_end(input longint t0, input string name);
    check(t_men_dn > t0 && t_busy_dn > t0 && t_busy_dn - t_men_dn == longint'(N_OFF) * T_CLK,
          $sformatf("%s: BUSY falls %0d ns after MON_EN, expected %0d cycles", name,
                    t_busy_dn - t_men_dn, N_OFF));
    check(t_done_up > t0 && t_done_up == t_busy_dn,
          $sformatf("%s: DONE rises at %0t, BUSY falls at %0t", name, t_done_up, t_busy_dn));
  endtask

  // ---- no unknown output once reset has been applied ---------------------------------
  bit reset_seen = 0;
  int n_x = 0;
  always @(negedge RST_N) reset_seen = 1;
  always @(negedge CLK)
    if (reset_seen && (^{MON_EN, TM, TS0, HC, BUSY, DONE, PASS}) === 1'bx) begin  // any X or Z
      n_x++;
      if (n_x == 1) $display("FAIL at %t: unknown output", $time);
    end

  // ---- output trace as run-length segments, 100 ns after each rising edge -------------
  localparam int MAXSEG = 16;
  // Segments of one run from its first GUARD sample on: GUARD, ON+SAMPLE, TEST, ZERO,
  // RESTART+CHECK, HIGH, OFF, DONE.
  bit rec_on = 0;
  logic [6:0] seg_val[MAXSEG];
  int seg_len[MAXSEG];
  int nseg = 0;
  wire [6:0] outs = {MON_EN, BUSY, TM, TS0, HC, DONE, PASS};

  always @(posedge CLK) begin
    #100;
    if (rec_on) begin
      if (nseg > 0 && seg_val[nseg-1] === outs) seg_len[nseg-1]++;
      else if (nseg < MAXSEG) begin
        seg_val[nseg] = outs;
        seg_len[nseg] = 1;
        nseg++;
      end
    end
  end

  task automatic cycles(input int n);
    repeat (n) @(posedge CLK);
  endtask

  // Raise START away from a clock edge and count rising edges until BUSY.
  task automatic start_run(output int latency);
    @(posedge CLK);
    #237 START = 1;
    latency = 0;
    while (BUSY !== 1'b1 && latency < 10) begin
      @(posedge CLK);
      #100 latency++;
    end
  endtask

  // Start a run and wait, 100 ns after an edge, for the OFF state: BUSY high, monitors off.
  task automatic run_to_off();
    int lat, n;
    cycles(10);
    start_run(lat);
    #300 START = 0;
    n = 0;
    while (TS0 !== 1'b1 && n < 400) begin
      @(posedge CLK);
      #100 n++;
    end
    while (!(BUSY === 1'b1 && MON_EN === 1'b0) && n < 400) begin
      @(posedge CLK);
      #100 n++;
    end
  endtask

  // One self-test from START to DONE; checks the state outputs and the verdict.
  task automatic run(input bit exp_pass, input string name);
    int lat, n;
    longint t0;
    t0 = $time;
    nseg = 0;
    rec_on = 1;
    start_run(lat);
    check(lat == 3, $sformatf("%s: BUSY %0d edges after START, expected 3", name, lat));
    wait_done();
    cycles(3);
    rec_on = 0;
    #300 START = 0;
    check(DONE === 1'b1, {name, ": DONE"});
    check(PASS === exp_pass, $sformatf("%s: PASS = %b, expected %b", name, PASS, exp_pass));
    check(BUSY === 0 && MON_EN === 0 && TM === 0 && TS0 === 0 && HC === 0,
          {name, ": normal mode at DONE"});
    // Segment 0 is the DONE state before START; the run's segments follow.
    check(nseg == 9, $sformatf("%s: %0d output segments, expected 9", name, nseg));
    check_segments(1, N_GUARD, exp_pass, name);
    check_end(t0, name);
  endtask

  // The run's segments from index i: GUARD (g samples), ON+SAMPLE, TEST, ZERO, RESTART+CHECK,
  // HIGH, OFF, DONE. Each as {MON_EN, BUSY, TM, TS0, HC, DONE, PASS}.
  task automatic check_segments(input int i, input int g, input bit exp_pass, input string name);
    check(seg_val[i] === 7'b0100000 && seg_len[i] == g,
          $sformatf("%s: GUARD (MON_EN 0, BUSY 1) %b x %0d, expected %0d", name, seg_val[i],
                    seg_len[i], g));
    check(seg_val[i+1] === 7'b1100000 && seg_len[i+1] == N_ON + 1,
          $sformatf("%s: ON+SAMPLE %b x %0d", name, seg_val[i+1], seg_len[i+1]));
    check(seg_val[i+2] === 7'b1110000 && seg_len[i+2] == N_TEST,
          $sformatf("%s: TEST %b x %0d", name, seg_val[i+2], seg_len[i+2]));
    check(seg_val[i+3] === 7'b1111000 && seg_len[i+3] == N_ZERO,
          $sformatf("%s: ZERO %b x %0d", name, seg_val[i+3], seg_len[i+3]));
    check(seg_val[i+4] === 7'b1100000 && seg_len[i+4] == N_RESTART + 1,
          $sformatf("%s: RESTART+CHECK %b x %0d", name, seg_val[i+4], seg_len[i+4]));
    check(seg_val[i+5] === 7'b1100100 && seg_len[i+5] == N_HIGH,
          $sformatf("%s: HIGH (HC 1) %b x %0d", name, seg_val[i+5], seg_len[i+5]));
    check(seg_val[i+6] === 7'b0100000 && seg_len[i+6] == N_OFF,
          $sformatf("%s: OFF (MON_EN 0, BUSY 1) %b x %0d", name, seg_val[i+6], seg_len[i+6]));
    check(seg_val[i+7] === {5'b00000, 1'b1, exp_pass},
          $sformatf("%s: DONE segment %b", name, seg_val[i+7]));
  endtask

  // RST_N released 200 ns after an edge with the trace on: the power-up run, no START. Checks
  // its segments (the reset itself holds the GUARD outputs, so N_GUARD - 1 samples follow
  // the release) and its verdict.
  task automatic power_up_run(input bit exp_pass, input string name);
    longint t0;
    @(posedge CLK);
    nseg = 0;
    #200 RST_N = 1'b1;
    t0 = $time;
    rec_on = 1;
    wait_done();
    cycles(3);
    rec_on = 0;
    check(DONE === 1'b1 && PASS === exp_pass,
          $sformatf("%s: DONE %b PASS %b, expected 1 %b", name, DONE, PASS, exp_pass));
    check(nseg == 8, $sformatf("%s: %0d output segments, expected 8", name, nseg));
    check_segments(0, N_GUARD - 1, exp_pass, name);
    check_end(t0, name);
  endtask

  // RST_N low 400 ns after an edge: RESET_OUT within 5 ns, and held for three cycles.
  task automatic reset_now(input string name);
    bit ok;
    #400 RST_N = 1'b0;
    #5;
    ok = ({MON_EN, TM, TS0, HC, BUSY, DONE, PASS} === RESET_OUT);
    repeat (3) begin
      @(posedge CLK);
      #100 if ({MON_EN, TM, TS0, HC, BUSY, DONE, PASS} !== RESET_OUT) ok = 0;
    end
    check(ok, {name, ": BUSY high, every other output 0, within 5 ns and through 3 cycles"});
  endtask

  initial begin
    int n, lat;
    bit ok;
    $timeformat(-6, 3, " us", 0);
    RST_N = 1'b0;
    START = 1'b0;

    // 1. Reset: normal mode with BUSY high, no unknown output; its release runs the power-up
    //    self-test with START low, BUSY high until DONE.
    cycles(3);
    #100;
    check({MON_EN, TM, TS0, HC, BUSY, DONE, PASS} === RESET_OUT, "reset: BUSY high, every other output 0");
    power_up_run(1, "power-up run, START low");
    cycles(20);
    check(DONE === 1 && PASS === 1 && BUSY === 0, "after the power-up run: DONE held with START low");

    // 2. Passing run.
    run(1, "pass run");

    // 3. A new START from DONE runs a new test; DONE and PASS clear when BUSY rises.
    cycles(10);
    start_run(lat);
    check(BUSY === 1 && DONE === 0 && PASS === 0, "restart from DONE: BUSY set, DONE and PASS cleared");
    wait_done();
    #300 START = 0;
    check(DONE === 1 && PASS === 1, "restart from DONE: second run passes");

    // 4. Each latch failing alone; a window fault that clears before SAMPLE still passes.
    fault = F_WIN;       cycles(10); run(0, "window fault");
    fault = F_TEST;      cycles(10); run(0, "test-mode fault");
    fault = F_ZERO_G;    cycles(10); run(0, "zero fault, VG does not rail");
    fault = F_ZERO_R;    cycles(10); run(0, "zero fault, VREF does not fall");
    fault = F_REC;       cycles(10); run(0, "slow recovery");
    fault = F_OFF;       cycles(10); run(0, "g_lo stuck high, also with the monitors off");
    fault = F_HIGH_R;    cycles(10); run(0, "r_hi stuck low");
    fault = F_HIGH_A;    cycles(10); run(0, "a_hi stuck low");
    fault = F_WIN_EARLY; cycles(10); run(1, "window fault cleared before SAMPLE");
    fault = F_NONE;

    // 5. START ignored while BUSY: pulses in ON and TEST change nothing, and a START
    //    held high through DONE starts no second test.
    cycles(10);
    nseg = 0;
    rec_on = 1;
    start_run(lat);
    cycles(20);
    #300 START = 0;
    cycles(3);
    #100 START = 1;
    cycles(45);
    #400 START = 0;
    cycles(2);
    #100 START = 1;  // high from TEST through DONE
    wait_done();
    cycles(30);
    rec_on = 0;
    check(DONE === 1 && BUSY === 0 && PASS === 1, "START while BUSY: run completes and stays in DONE");
    check(nseg == 9 && seg_len[1] == N_GUARD && seg_len[2] == N_ON + 1 && seg_len[3] == N_TEST
          && seg_len[4] == N_ZERO && seg_len[5] == N_RESTART + 1 && seg_len[6] == N_HIGH
          && seg_len[7] == N_OFF && seg_len[8] >= 30,
          $sformatf("START while BUSY: %0d segments, lengths %0d %0d %0d %0d %0d %0d %0d %0d",
                    nseg, seg_len[1], seg_len[2], seg_len[3], seg_len[4], seg_len[5],
                    seg_len[6], seg_len[7], seg_len[8]));
    #300 START = 0;

    // 6. Reset in the zero state returns to normal mode at once, without a clock edge, with
    //    BUSY kept high; its release runs a whole new self-test with START low.
    cycles(10);
    start_run(lat);
    #300 START = 0;
    n = 0;
    while (TS0 !== 1'b1 && n < 200) begin
      @(posedge CLK);
      n++;
    end
    cycles(5);
    check(TM === 1 && TS0 === 1 && MON_EN === 1 && BUSY === 1, "zero state reached before reset");
    reset_now("reset in ZERO");
    power_up_run(1, "run after reset in ZERO");
    ok = 1;
    repeat (300) begin
      @(posedge CLK);
      #100 if (!(DONE === 1 && PASS === 1 && BUSY === 0 && MON_EN === 0)) ok = 0;
    end
    check(ok, "after that run with START low: DONE held for 300 cycles");

    // 7. START already high when RST_N rises: the power-up run alone, its START edge ignored,
    //    then DONE held with START high.
    cycles(3);
    reset_now("reset in DONE");
    #300 START = 1'b1;
    power_up_run(1, "power-up run with START high at release");
    ok = 1;
    repeat (300) begin
      @(posedge CLK);
      #100 if (!(DONE === 1 && PASS === 1 && BUSY === 0)) ok = 0;
    end
    check(ok, "START high at reset release: no second run, DONE held for 300 cycles");
    #300 START = 0;
    cycles(5);

    // 8. A START rising edge in OFF (monitors off, BUSY still high) is ignored: the run ends
    //    in DONE as usual and stays there with START held high.
    run_to_off();
    check(BUSY === 1 && MON_EN === 0 && TM === 0 && TS0 === 0 && HC === 0 && DONE === 0,
          "OFF reached: BUSY high, monitors off, normal mode");
    cycles(3);
    #237 START = 1;
    wait_done();
    n = 0;
    ok = 1;
    repeat (40) begin
      @(posedge CLK);
      #100 if (!(DONE === 1 && BUSY === 0 && MON_EN === 0 && PASS === 1)) ok = 0;
    end
    check(ok, "START rising in OFF: ignored, DONE with PASS held for 40 cycles");
    #300 START = 0;

    // 9. Reset in OFF: BUSY stays high, DONE does not rise until the new power-up run ends;
    //    a START after it runs a whole test again.
    run_to_off();
    cycles(4);
    reset_now("reset in OFF");
    power_up_run(1, "run after reset in OFF");
    cycles(10);
    run(1, "START run after reset in OFF");
    #300 START = 0;
    cycles(5);

    check(n_x == 0, $sformatf("no unknown output after reset (%0d cycles with X)", n_x));
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "thule_seq bench failed");
    $finish;
  end

  // Bound the run.
  initial begin
    #10ms;
    $display("FAIL: bench timeout");
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $fatal(1, "timeout");
  end

endmodule
