// Reset test of the sequencer in Icarus: every flip-flop starts unknown (x), as it powers up.
//
// Compiled twice by tools/logic.py: on rtl/thule_seq.sv, and on its synthesised netlist
// (build/seq/thule_seq.v, sky130_fd_sc_hd cells, with the kit's functional Verilog models),
// whose flip-flops are the kit's primitives and also start at x.
//
// Two power-ups, each a simulation of its own from an unknown state: START low, and with
// +start_high START already high at reset release. Either way RST_N's release starts the
// power-up self-test. The comparator bits are 0, as the comparators hold them while the
// monitors are off. CLK runs from time 0; RST_N is low from 0 to 4.3 us.
// The seven outputs (MON_EN, TM, TS0, HC, BUSY, DONE, PASS) are sampled 20 ns after RST_N falls (the
// reset is asynchronous: the outputs must be known before any clock edge), then 20 ns after
// every clock edge up to 300 cycles after RST_N rises (the whole power-up self-test).
// An output that is x or z at any sample counts once.
// Closing line: "reset_unknowns = N" (N of the seven outputs unknown after reset in this
// power-up); a line "unknown: ..." names each one.

`timescale 1ns / 1ps

module tb_thule_reset;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic START = 1'b0;
  logic a_lo = 1'b0, a_hi = 1'b0, r_lo = 1'b0, r_hi = 1'b0, g_lo = 1'b0, g_hi = 1'b0;
  wire MON_EN, TM, TS0, HC, BUSY, DONE, PASS;

  thule_seq dut (
      .CLK(CLK), .RST_N(RST_N), .START(START),
      .a_lo(a_lo), .a_hi(a_hi), .r_lo(r_lo), .r_hi(r_hi), .g_lo(g_lo), .g_hi(g_hi),
      .MON_EN(MON_EN), .TM(TM), .TS0(TS0), .HC(HC), .BUSY(BUSY), .DONE(DONE), .PASS(PASS)
  );

  always #500 CLK = ~CLK;  // 1 MHz

  int unknowns = 0;
  bit [6:0] seen;  // {MON_EN, TM, TS0, HC, BUSY, DONE, PASS} seen unknown in this power-up

  task automatic sample(input string when_s);
    logic [6:0] o;
    o = {MON_EN, TM, TS0, HC, BUSY, DONE, PASS};
    for (int i = 0; i < 7; i++)
      if ((o[i] === 1'bx || o[i] === 1'bz) && !seen[i]) begin
        seen[i] = 1'b1;
        $display("unknown: %s %s", name(i), when_s);
      end
  endtask

  function automatic string name(input int i);
    case (i)
      6: name = "MON_EN";
      5: name = "TM";
      4: name = "TS0";
      3: name = "HC";
      2: name = "BUSY";
      1: name = "DONE";
      default: name = "PASS";
    endcase
  endfunction

  // One power-up: the sequencer's state is unknown until RST_N falls.
  task automatic power_up(input logic start_level, input string label);
    seen = '0;
    START = start_level;
    #100 RST_N = 1'b0;
    #20 sample({label, ", 20 ns after RST_N fell"});
    #4180 RST_N = 1'b1;
    for (int k = 0; k < 300; k++) begin
      @(posedge CLK);
      #20 sample({label, $sformatf(", cycle %0d after release", k)});
    end
    for (int i = 0; i < 7; i++) unknowns += seen[i];
  endtask

  // One power-up a simulation: +start_high selects START already high at reset release.
  initial begin
    if ($test$plusargs("start_high")) power_up(1'b1, "START high");
    else power_up(1'b0, "START low");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
