* Thule-ref rerun: the power-up self-test, a START run with its guard, RST_N pulsed low inside it
* The IP as in the selftest bench (thule_dig, the sequencer as XSPICE gates), on a 10 us supply
* ramp with RST_N released at VDD = 1.62 V (trel), START low: the power-up self-test runs and
* ends in DONE about 194 us later. START rises at tst = trel + 211 us (5 ns edge, through
* 1 kohm) and runs the test again: BUSY rises, then GUARD holds the monitors off for 8 cycles
* before MON_EN rises (design review R25). At tst + prst RST_N is pulsed low for 2 us: prst = 108 us
* falls in the zero state (VREF near 0 V, TS0 high), prst = 145 us in the restart, about 20 us
* after the zero state's end, with VREF still on its way up (R24). BUSY must stay high through
* the pulse and until the new run that the release starts reaches DONE; the record ends 226 us
* after the release. VREF carries cload (2 pF; 20 pF in the project's rows), each digital output
* 20 fF.
* Printed:
*   guard_move_mv  the largest move of VREF (max - min) in the guard that the datasheet gives,
*                  from BUSY's rise in the START run to 7.5 us later (8 cycles at 1 MHz, less
*                  half a cycle): what a system that takes hold of VREF when BUSY rises sees
*                  (R25); a MON_EN that rose sooner would put its kick inside
*   guard_us       from BUSY's rise to MON_EN's rise in the START run
*   kick_mv        the largest |VREF - VREF at MON_EN's rise| in the 5 us after it: the
*                  comparators' kick that the guard keeps out of the interval above
*   busy_held      1 when BUSY stays above VDD/2 from the pulse's start until the new run's
*                  DONE rises, and falls on that edge (within 0.2 us)
*   pass           1 when, at the end, DONE = 1, PASS reads pass and VREF is within 1.000 V
*                  +/- 60 mV
*   settle_err_mv  the largest |VREF - VREF at the end| from BUSY's last fall to the end: VREF
*                  is valid when BUSY is low (R13, R24)
*   t_release_us   RST_N's release after the pulse; t_done_us the new run's DONE
* A measure that fails keeps a value that reads as a failure.
.include $ROOT/cells/bgr.spice
.include $ROOT/cells/monitor.spice
.include $ROOT/build/seq/thule_seq_gates.spice
.include $ROOT/cells/thule_seq_dig.spice
.include $ROOT/cells/thule.spice
.include $ROOT/cells/thule_dig.spice
.param tramp=10u
.param trel={tramp*1.62/vdd}
.param tst={trel + 211u}
.param prst=108u
.param tend={tst + prst + 228u}
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
* CLK as in the selftest bench: a 1 MHz digital clock straight into the gates
Aclk 0 clk clk_1m
.model clk_1m d_osc cntl_array=[-1 1] freq_array=[1meg 1meg]
* RST_N: released at trel, low from tst + prst for 2 us (5 ns edges), a power-on reset's output on VDD
Brst rst0 0 v = v(vdd)*(min(max((time - {trel})/5n, 0), 1) - min(max((time - {tst} - {prst})/5n, 0), 1) + min(max((time - {tst} - {prst} - 2u)/5n, 0), 1))
Rrst rst0 rstn 1k
Vstart st0 0 pwl(0 0 {tst} 0 {tst+5n} {vdd})
Rstart st0 start 1k
Xdut vdd 0 vref clk rstn start busy done pass thule_dig
.param cload=2p
Cload vref 0 {cload}
Cbusy busy 0 20f
Cdone done 0 20f
Cpass pass 0 20f
.save v(vref) v(done) v(pass) v(busy) v(vdd) v(rstn) v(xdut.mon_en)
.tran 0.1u {tend}
.control
set num_threads=1
run
* the record's last point less 10 ns: a measure "at" the printed end may round past the record
let tend = time[length(time)-1] - 10n
set tend_s = "$&tend"
let half = v(vdd)[length(v(vdd))-1]/2
set half_v = "$&half"
let t_busy2 = -1
let t_mon2 = -1
let t_rel2 = -1
let t_low = -1
let t_done2 = -1
let t_bfall2 = -1
let m_vref_end = 0
let done_end = 0
let pass_end = 0
* BUSY: high from the reset (rising with VDD on the ramp: rise 1), falls at the power-up run's
* DONE, rises with START (rise 2), falls again only at the new run's DONE
meas tran t_busy2 when v(busy)=$half_v rise=2
meas tran t_mon2 when v(xdut.mon_en)=$half_v rise=2
meas tran t_low when v(rstn)=$half_v fall=1
meas tran t_rel2 when v(rstn)=$half_v rise=2
meas tran t_done2 when v(done)=$half_v rise=2
meas tran t_bfall2 when v(busy)=$half_v fall=2
meas tran m_vref_end find v(vref) at=$tend_s
meas tran done_end find v(done) at=$tend_s
meas tran pass_end find v(pass) at=$tend_s
let guard_move_mv = 999
let guard_us = -1
let kick_mv = -1
if (t_busy2 gt 0) & (t_mon2 gt 0)
  set a_s = "$&t_busy2"
  set b_s = "$&t_mon2"
  let t_g = t_busy2 + 7.5u
  set g_s = "$&t_g"
  let g_hi = 9.99
  let g_lo = -9.99
  meas tran g_hi max v(vref) from=$a_s to=$g_s
  meas tran g_lo min v(vref) from=$a_s to=$g_s
  let guard_move_mv = 1e3*(g_hi - g_lo)
  let guard_us = 1e6*(t_mon2 - t_busy2)
  let t_k = t_mon2 + 5u
  set k_s = "$&t_k"
  let v_m = 0
  let k_hi = 9.99
  let k_lo = -9.99
  meas tran v_m find v(vref) at=$b_s
  meas tran k_hi max v(vref) from=$b_s to=$k_s
  meas tran k_lo min v(vref) from=$b_s to=$k_s
  let kick_mv = 1e3*max(k_hi - v_m, v_m - k_lo)
end
let busy_held = 0
if (t_low gt 0) & (t_done2 gt t_low) & (t_bfall2 gt 0)
  set l_s = "$&t_low"
  let t_d = t_done2 - 0.2u
  set d_s = "$&t_d"
  let b_min = 0
  meas tran b_min min v(busy) from=$l_s to=$d_s
  let busy_held = (b_min gt half) & (abs(t_bfall2 - t_done2) le 0.2u)
end
let settle_err_mv = 999
if t_bfall2 gt 0
  set f_s = "$&t_bfall2"
  let v_hi = 9.99
  let v_lo = -9.99
  meas tran v_hi max v(vref) from=$f_s to=$tend_s
  meas tran v_lo min v(vref) from=$f_s to=$tend_s
  let e_hi = v_hi - m_vref_end
  let e_lo = m_vref_end - v_lo
  let settle_err_mv = 1e3*(e_hi + e_lo + abs(e_hi - e_lo))/2
end
let ok = (done_end gt half) & (pass_end gt half) & (abs(m_vref_end - 1.0) le 0.06)
let t_release_us = t_rel2*1e6
let t_done_us = t_done2*1e6
echo "guard_move_mv = $&guard_move_mv"
echo "guard_us = $&guard_us"
echo "kick_mv = $&kick_mv"
echo "busy_held = $&busy_held"
echo "pass = $&ok"
echo "vref_end_v = $&m_vref_end"
echo "settle_err_mv = $&settle_err_mv"
echo "t_release_us = $&t_release_us"
echo "t_done_us = $&t_done_us"
.endc
.end
