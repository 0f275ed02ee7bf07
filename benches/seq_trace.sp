* Thule-ref seq_trace: the sequencer's synthesised netlist alone in transistors, every flip-flop's
* Q traced cycle by cycle, for a comparison with the same netlist's own Icarus run
* (tests/rtl/tb_seq_trace.sv, tools/seq_trace.py; design review R19).
* The netlist (build/seq/thule_seq.spice and its kit cells, `make seq`) at tt, 27 C, VDD 1.8 V
* from time 0. CLK: 1 MHz through 1 kohm with 5 ns edges, rising at 1 us + n us, high for
* 0.5 us. RST_N low from time 0, released at 2.7 us; START rises at 1.7 us and is held: both
* change 0.7 us after a rising edge, in the clock's low phase. The six comparator bits are
* constant: every node inside its window (x_lo = 1, x_hi = 0), so the zero and high-edge
* checks read fail and the run ends in DONE with PASS low; what is compared is the sequence.
* Each output carries 20 fF. The record runs to 200 us: the power-up run (194 cycles from the
* release) and DONE.
* Tolerances: chgtol = 1e-17 and reltol = 1e-4 (trapezoidal) and a 10 ns time-step limit.
* ngspice's defaults, and the two tolerances without the step limit, let the kit's flip-flops
* miscount in this netlist (docs/seq_trace.md).
* Writes seqtrace.dat: time and the 38 flip-flops' Q on a 0.25 us grid (tools/seq_trace.py
* samples it 0.75 us after each rising edge).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/seq/cells.spice
.include ../../build/seq/thule_seq.spice
.param vdd=1.8
.temp 27
Vdd vdd 0 {vdd}
Vclk clk0 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
Rclk clk0 clk 1k
Vrst rst0 0 pwl(0 0 2.7u 0 2.705u {vdd})
Rrst rst0 rstn 1k
Vstart st0 0 pwl(0 0 1.7u 0 1.705u {vdd})
Rstart st0 start 1k
Valo a_lo 0 {vdd}
Vahi a_hi 0 0
Vrlo r_lo 0 {vdd}
Vrhi r_hi 0 0
Vglo g_lo 0 {vdd}
Vghi g_hi 0 0
Xseq vdd 0 clk rstn start a_lo a_hi r_lo r_hi g_lo g_hi men tm ts0 hc busy done pass thule_seq
Cmen men 0 20f
Ctm tm 0 20f
Cts0 ts0 0 20f
Chc hc 0 20f
Cbusy busy 0 20f
Cdone done 0 20f
Cpass pass 0 20f
.options chgtol=1e-17 reltol=1e-4
.tran 0.25u 200u 0 10n
.control
set num_threads=1
run
linearize
set wr_vecnames
set wr_singlescale
wrdata seqtrace.dat v(xseq.busy_q) v(xseq.done_q) v(xseq.hc_q) v(xseq.mon_en_q) v(xseq.pass_q) v(xseq.tm_q) v(xseq.ts0_q) v(xseq.bits_m_0) v(xseq.bits_m_1) v(xseq.bits_m_2) v(xseq.bits_m_3) v(xseq.bits_m_4) v(xseq.bits_m_5) v(xseq.bits_s_0) v(xseq.bits_s_1) v(xseq.bits_s_2) v(xseq.bits_s_3) v(xseq.bits_s_4) v(xseq.bits_s_5) v(xseq.cnt_0) v(xseq.cnt_1) v(xseq.cnt_2) v(xseq.cnt_3) v(xseq.cnt_4) v(xseq.cnt_5) v(xseq.high_ok) v(xseq.off_ok) v(xseq.rec_ok) v(xseq.start_d) v(xseq.start_m) v(xseq.start_s) v(xseq.state_0) v(xseq.state_1) v(xseq.state_2) v(xseq.state_3) v(xseq.test_ok) v(xseq.win_ok) v(xseq.zero_ok)
echo "seq_trace: written"
.endc
.end
