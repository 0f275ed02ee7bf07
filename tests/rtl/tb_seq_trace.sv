// Icarus trace of the sequencer's synthesised netlist (build/seq/thule_seq.v with the kit's
// functional cell models), the stimulus of benches/seq_trace.sp: CLK rising at 1 us + n us,
// high for 0.5 us; RST_N low from time 0, released at 2.7 us; START high from 1.7 us; the six
// comparator bits constant with every node inside its window. Prints a header line ("trace",
// then the 38 flip-flops' Q nets), then one line per cycle, 0.75 us after each rising edge from
// 1 us to 199 us: "q", the time in us and each Q as 0, 1 or x. tools/seq_trace.py compares it
// with the transistor run's record.
`timescale 1ns / 1ps

module tb_seq_trace;

  logic CLK = 1'b0, RST_N = 1'b0, START = 1'b0;
  wire a_lo = 1'b1, a_hi = 1'b0, r_lo = 1'b1, r_hi = 1'b0, g_lo = 1'b1, g_hi = 1'b0;
  wire MON_EN, TM, TS0, HC, BUSY, DONE, PASS;

  thule_seq dut (
      .CLK(CLK), .RST_N(RST_N), .START(START),
      .a_lo(a_lo), .a_hi(a_hi), .r_lo(r_lo), .r_hi(r_hi), .g_lo(g_lo), .g_hi(g_hi),
      .MON_EN(MON_EN), .TM(TM), .TS0(TS0), .HC(HC), .BUSY(BUSY), .DONE(DONE), .PASS(PASS)
  );

  initial begin
    #1000;
    forever begin
      CLK = 1'b1;
      #500 CLK = 1'b0;
      #500;
    end
  end
  initial #1700 START = 1'b1;
  initial #2700 RST_N = 1'b1;

  initial begin
    $display("trace time_us BUSY DONE HC MON_EN PASS TM TS0 bits_m[0] bits_m[1] bits_m[2] bits_m[3] bits_m[4] bits_m[5] bits_s[0] bits_s[1] bits_s[2] bits_s[3] bits_s[4] bits_s[5] cnt[0] cnt[1] cnt[2] cnt[3] cnt[4] cnt[5] high_ok off_ok rec_ok start_d start_m start_s state[0] state[1] state[2] state[3] test_ok win_ok zero_ok");
    #1750;
    repeat (199) begin
      $display("q %0.2f %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b",
               $realtime / 1000.0, BUSY, DONE, HC, MON_EN, PASS, TM, TS0,
               dut.bits_m[0], dut.bits_m[1], dut.bits_m[2], dut.bits_m[3], dut.bits_m[4], dut.bits_m[5],
               dut.bits_s[0], dut.bits_s[1], dut.bits_s[2], dut.bits_s[3], dut.bits_s[4], dut.bits_s[5],
               dut.cnt[0], dut.cnt[1], dut.cnt[2], dut.cnt[3], dut.cnt[4], dut.cnt[5],
               dut.high_ok, dut.off_ok, dut.rec_ok, dut.start_d, dut.start_m, dut.start_s,
               dut.state[0], dut.state[1], dut.state[2], dut.state[3],
               dut.test_ok, dut.win_ok, dut.zero_ok);
      #1000;
    end
    $finish;
  end

endmodule
