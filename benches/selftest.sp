* Thule-ref selftest: the whole circuit from power-up, the power-up self-test, back to normal mode
* The IP (thule_dig: reference and monitor in transistors, the sequencer as its synthesised
* netlist in XSPICE gates behind kit buffers in transistors, cells/thule_seq_dig.spice) powers
* up on a supply ramp of tramp (10 us; 1 ms in the project's power-up row). The power-on reset
* releases RST_N when VDD reaches 1.62 V (on the 1 ms ramp the self-test runs while the supply
* still rises, at 1.98 V for its last 180 us) and the release starts the self-test: START stays
* low. RST_N comes through 1 kohm with a 5 ns edge. VREF carries cload (2 pF; 20 pF, the
* port's maximum load, in the project's own rows), each digital output 20 fF.
* Sequence from the release: GUARD 8 cycles (BUSY high, monitors off, design review R25),
* ON 64, SAMPLE, TEST 16, ZERO 32, RESTART 48, CHECK, HIGH 8 (HC: VREF and VA over their
* lowered high edges), OFF 16 (monitors off, BUSY still high:
* VREF settles after the comparators' input gates let go, R13), then BUSY falls and DONE rises
* on one edge about 194 us after the release; the record ends at tend, 226 us after the release.
* pass = 1 only when, at tend, DONE = 1, PASS reads pass, and VREF is within 1.000 V +/- 60 mV
* in normal mode. ip_done and ip_pass are the IP's own bits at tend (1 above VDD/2): the
* faults bench counts a fault as detected by them alone (design review R23); ip_done = 1 and
* ip_pass = 1 with VREF outside its window (pass = 0) is the worst escape, a wrong reference
* read good.
* Also printed: VG and VREF at the end of the zero state (design review R4),
* the times of DONE and of BUSY's fall, settle_err_mv (the largest |VREF - VREF at tend| from
* BUSY's fall to the end, R13) and vref_restart_peak_v (the largest VREF from the zero state's
* end, TS0 falling, to BUSY's fall: the restart must not overshoot, R12) and t_restart_us (the
* zero state's end to every comparator bit reading its node inside the window, below) and
* t_high_us (HC's rise to VREF's and VA's high-edge bits reading high).
.include $ROOT/cells/bgr.spice
.include $ROOT/cells/monitor.spice
.include $ROOT/build/seq/thule_seq_gates.spice
.include $ROOT/cells/thule_seq_dig.spice
.include $ROOT/cells/thule.spice
.include $ROOT/cells/thule_dig.spice
.param tramp=10u
.param trel={tramp*1.62/vdd}
.param tend={trel + 226u}
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
* CLK: a 1 MHz digital clock from t = 0 straight into the gates (CLK reaches no analog block).
* As an analog pulse read by an adc_bridge, its edges made a run take 23 s at tt against 10 s;
* the transistor view of the logic takes CLK through 1 kohm with 5 ns edges (idd bench).
Aclk 0 clk clk_1m
.model clk_1m d_osc cntl_array=[-1 1] freq_array=[1meg 1meg]
* RST_N rises in 5 ns at trel, then follows the supply (a power-on reset's output)
Brst rst0 0 v = v(vdd)*min(max((time - {trel})/5n, 0), 1)
Rrst rst0 rstn 1k
Rstart start 0 1k
Xdut vdd 0 vref clk rstn start busy done pass thule_dig
.param cload=2p
Cload vref 0 {cload}
Cbusy busy 0 20f
Cdone done 0 20f
Cpass pass 0 20f
.save v(vref) v(done) v(pass) v(busy) v(vdd) v(xdut.xana.vg) v(xdut.ts0) v(xdut.mon_en)
.save v(xdut.a_lo) v(xdut.a_hi) v(xdut.r_lo) v(xdut.r_hi) v(xdut.g_lo) v(xdut.g_hi) v(xdut.hc)
.tran 0.1u {tend}
.control
set num_threads=1
run
* the record's last point less 10 ns: a measure "at" the printed end may round past the record
let tend = time[length(time)-1] - 10n
set tend_s = "$&tend"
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
let t_men = -1
let t_hc = -1
let m_vg_zero = -1
let m_vref_zero = -1
meas tran m_vref_end find v(vref) at=$tend_s
meas tran done_end find v(done) at=$tend_s
meas tran pass_end find v(pass) at=$tend_s
meas tran t_done when v(done)=$half_v rise=1
meas tran t_busy when v(busy)=$half_v fall=1
meas tran t_ts0 when v(xdut.ts0)=$half_v fall=1
meas tran t_men when v(xdut.mon_en)=$half_v fall=1
meas tran t_hc when v(xdut.hc)=$half_v rise=1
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
  meas tran v_hi max v(vref) from=$t_busy_s to=$tend_s
  meas tran v_lo min v(vref) from=$t_busy_s to=$tend_s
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
* t_restart_us: from the zero state's end (TS0 falling) to the last time, before the high-edge
* check (HC rising), that all six comparator bits come to read every node inside its window
* (x_lo high, x_hi low): the restart as the CHECK state sees it, less the synchronisers' two
* cycles. The RESTART wait is cut from this figure (rtl/thule_seq.sv). Without that entry: 999 us.
let t_restart_us = 999
if (t_ts0 gt 0) & (t_hc gt t_ts0)
  let inwin = (v(xdut.a_lo) gt half) * (v(xdut.a_hi) lt half) * (v(xdut.r_lo) gt half)
  let inwin = inwin * (v(xdut.r_hi) lt half) * (v(xdut.g_lo) gt half) * (v(xdut.g_hi) lt half)
  set t_ts0_s = "$&t_ts0"
  set t_hc_s = "$&t_hc"
  let t_inw = -1
  meas tran t_inw when inwin=0.5 rise=LAST from=$t_ts0_s to=$t_hc_s
  if t_inw gt t_ts0
    let t_restart_us = (t_inw - t_ts0)*1e6
  end
end
* t_high_us: from HC's rise (the high-edge check, design review R22) to VREF's and VA's
* high-edge bits both reading high; W_HIGH is cut from it. Without that entry: 999 us.
let t_high_us = 999
if (t_hc gt 0) & (t_men gt t_hc)
  let hiok = (v(xdut.a_hi) gt half) * (v(xdut.r_hi) gt half)
  set t_hc_s = "$&t_hc"
  set t_men_s = "$&t_men"
  let t_hok = -1
  meas tran t_hok when hiok=0.5 rise=1 from=$t_hc_s to=$t_men_s
  if t_hok gt t_hc
    let t_high_us = (t_hok - t_hc)*1e6
  end
end
let ok = (done_end gt half) & (pass_end gt half) & (abs(m_vref_end - 1.0) le 0.06)
let ip_done = done_end gt half
let ip_pass = pass_end gt half
let t_done_us = t_done*1e6
let t_busy_us = t_busy*1e6
echo "pass = $&ok"
echo "ip_done = $&ip_done"
echo "ip_pass = $&ip_pass"
echo "vref_end_v = $&m_vref_end"
echo "vg_zero_v = $&m_vg_zero"
echo "vref_zero_v = $&m_vref_zero"
echo "t_done_us = $&t_done_us"
echo "t_busy_us = $&t_busy_us"
echo "settle_err_mv = $&settle_err_mv"
echo "vref_restart_peak_v = $&vref_restart_peak_v"
echo "t_restart_us = $&t_restart_us"
echo "t_high_us = $&t_high_us"
* the datasheet's waveform (tools/datasheet.py): the saved vectors on a 1 us grid, in a plot of
* their own, into selftest.dat (about 60 kB)
set tp = $curplot
setplot new
compose time start=0 stop=$tend_s step=1u
setscale time
let w_vdd = interpolate({$tp}.v(vdd))
let w_vref = interpolate({$tp}.v(vref))
let w_vg = interpolate({$tp}.v(xdut.xana.vg))
let w_ts0 = interpolate({$tp}.v(xdut.ts0))
let w_busy = interpolate({$tp}.v(busy))
let w_done = interpolate({$tp}.v(done))
let w_pass = interpolate({$tp}.v(pass))
wrdata selftest.dat w_vdd w_vref w_vg w_ts0 w_busy w_done w_pass
.endc
.end
