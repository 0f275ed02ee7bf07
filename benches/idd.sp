* Thule-ref idd: supply current of the whole IP in normal mode, monitors powered down
* The IP (thule, with the sequencer's synthesised netlist in transistors, so that its clock and
* leakage current count) powers up on a 10 us ramp with RST_N held low and START held low: the
* sequencer's reset holds the analog part in normal mode with the monitors off (MON_EN = TM = TS0
* = 0; BUSY high), the state it returns to at DONE, and RST_N's release would start the power-up
* self-test. CLK runs at 1 MHz into the flip-flops and the clock buffer (its clock power is counted). The
* current is the mean of the supply current over 100 to 120 us (20 clock cycles), from the transient (never from
* an operating point).
.include $ROOT/cells/bgr.spice
.include $ROOT/cells/monitor.spice
.include $ROOT/cells/thule.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclk clk0 0 pulse(0 {vdd} 12u 5n 5n 495n 1u)
Rclk clk0 clk 1k
Rrst rstn 0 1k
Rstart start 0 1k
Xdut vdd 0 vref clk rstn start busy done pass thule
Cload vref 0 2p
Cbusy busy 0 20f
Cdone done 0 20f
Cpass pass 0 20f
.save i(Vdd) v(vref)
.tran 0.1u 120u
.control
set num_threads=1
run
meas tran iavg avg i(Vdd) from=100u to=120u
meas tran vref_v find v(vref) at=120u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
echo "vref_v = $&vref_v"
.endc
.end
