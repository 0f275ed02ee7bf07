* Thule-ref selftest_tr: the whole self-test with the sequencer in transistors (design review R15)
* As benches/selftest.sp (the same sequence, record and figures), with the IP's own top
* cell thule: the sequencer is its synthesised sky130_fd_sc_hd netlist in transistors
* (build/seq/thule_seq.spice, make seq), not XSPICE gates, and CLK is a 1 MHz source through
* 1 kohm with 5 ns edges, starting once VDD has reached 1.62 V (12 us). This checks what the
* gate view leaves out: the cells' own thresholds, drive and supply current at the supply ramp
* and at reset release, and the clock's real edges into the flip-flops.
* The IP powers up on a 10 us supply ramp. START rises at 20.7 us and is held; the power-on
* reset releases RST_N at 30.7 us, and the release starts the power-up self-test, in which the
* START edge is ignored. CLK rises at 12 us + n us and is high for 0.5 us: RST_N and START
* change 0.7 us after a rising edge, in the clock's low phase, so that no flip-flop sees its
* reset's release or its input move at its clock edge (design review R19). RST_N and START come
* through 1 kohm with 5 ns edges. VREF carries 2 pF, each digital output 20 fF.
* Tolerances: chgtol = 1e-17 and reltol = 1e-4 (trapezoidal) and a 10 ns time-step limit: with
* them the sequencer's netlist alone matched its own Icarus run cycle for cycle (docs/seq_trace.md),
* where ngspice's defaults, and the two tolerances without the step limit, let it miscount.
* pass = 1 only when, at 258 us, DONE = 1, PASS reads pass, and VREF is within 1.000 V +/- 60 mV
* in normal mode, and DONE rose on the clock edge that the RTL gives: the release's first edge
* (31 us) plus 193 cycles (GUARD 8, ON 64, SAMPLE 1, TEST 16, ZERO 32, RESTART 48, CHECK 1,
* HIGH 8, OFF 16, less the first edge), 224 us, within 0.5 us (a sequencer that miscounts may
* still read pass); the other figures are those of benches/selftest.sp.
.include $ROOT/cells/bgr.spice
.include $ROOT/cells/monitor.spice
.include $ROOT/cells/thule.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclk clk0 0 pulse(0 {vdd} 12u 5n 5n 495n 1u)
Rclk clk0 clk 1k
Vrst rst0 0 pwl(0 0 30.7u 0 30.705u {vdd})
Rrst rst0 rstn 1k
Vstart st0 0 pwl(0 0 20.7u 0 20.705u {vdd})
Rstart st0 start 1k
Xdut vdd 0 vref clk rstn start busy done pass thule
.param cload=2p
Cload vref 0 {cload}
Cbusy busy 0 20f
Cdone done 0 20f
Cpass pass 0 20f
.save v(vref) v(done) v(pass) v(busy) v(vdd) v(xdut.xana.vg) v(xdut.ts0)
.options chgtol=1e-17 reltol=1e-4
.tran 0.1u 258u 0 10n
.control
set num_threads=1
run
let half = v(vdd)[length(v(vdd))-1]/2
set half_v = "$&half"
* A measure that fails keeps the value its vector had: each starts from one that reads as a
* failure, and the log's "failed" lines name it.
let m_vref_end = 0
let done_end = 0
let pass_end = 0
let t_done = -1
let t_busy = -1
let t_ts0 = -1
let m_vg_zero = -1
let m_vref_zero = -1
meas tran m_vref_end find v(vref) at=258u
meas tran done_end find v(done) at=258u
meas tran pass_end find v(pass) at=258u
meas tran t_done when v(done)=$half_v rise=1
meas tran t_busy when v(busy)=$half_v fall=1
meas tran t_ts0 when v(xdut.ts0)=$half_v fall=1
meas tran m_vg_zero find v(xdut.xana.vg) when v(xdut.ts0)=$half_v fall=1
meas tran m_vref_zero find v(vref) when v(xdut.ts0)=$half_v fall=1
* settle_err_mv: largest |VREF - VREF(end)| from BUSY's fall to the end (R13);
* vref_restart_peak_v: largest VREF from the zero state's end to BUSY's fall (R12).
* Without BUSY's fall (or the zero state's end) they print 999 mV and 9.99 V.
let settle_err_mv = 999
let vref_restart_peak_v = 9.99
if t_busy gt 0
  set t_busy_s = "$&t_busy"
  let v_hi = 9.99
  let v_lo = -9.99
  meas tran v_hi max v(vref) from=$t_busy_s to=258u
  meas tran v_lo min v(vref) from=$t_busy_s to=258u
  let e_hi = v_hi - m_vref_end
  let e_lo = m_vref_end - v_lo
  let settle_err_mv = 1e3*(e_hi + e_lo + abs(e_hi - e_lo))/2
  if t_ts0 gt 0
    set t_ts0_s = "$&t_ts0"
    let m_restart_peak = 9.99
    meas tran m_restart_peak max v(vref) from=$t_ts0_s to=$t_busy_s
    let vref_restart_peak_v = m_restart_peak
  end
end
let ok = (done_end gt half) & (pass_end gt half) & (abs(m_vref_end - 1.0) le 0.06)
let ok = ok & (abs(t_done - 224e-6) le 0.5e-6)
let t_done_us = t_done*1e6
let t_busy_us = t_busy*1e6
echo "pass = $&ok"
echo "vref_end_v = $&m_vref_end"
echo "vg_zero_v = $&m_vg_zero"
echo "vref_zero_v = $&m_vref_zero"
echo "t_done_us = $&t_done_us"
echo "t_busy_us = $&t_busy_us"
echo "settle_err_mv = $&settle_err_mv"
echo "vref_restart_peak_v = $&vref_restart_peak_v"
.endc
.end
