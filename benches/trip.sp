* trip: the monitor's six trip points, each swept against its own tap
* Each monitored input is driven through a real source impedance (VREF 200 kohm, VA and VG
* 20 kohm); at each edge the input is swept by DC from 40 mV under to 40 mV over the tap
* (0.1 mV steps) with the other two inputs at mid-window. Prints per edge the trip point,
* the tap and the trip minus the tap, and the supply current with MON_EN = 1 and 0.
* IB comes from 0.5 uA into an nfet_01v8 w=2 l=8 diode, as in the bias cell; it is left on
* for idd_off so that the comparators' own enable gating is what the figure shows.
* Mismatch: .param MC_MM_SWITCH=1 after the .lib line and .options seed=N (the kit draws its
* mismatch when the deck is read, so a seed set inside .control does not repeat a draw).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/win_string.spice
.include ../cells/win_comp_p.spice
.include ../cells/win_comp_n.spice
.include ../cells/monitor.spice
.param vdd=1.8

VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
REN en_s mon_en 1k
IIB 0 ib 0.5u
XMB ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
VVREF vref_s 0 1.0
RVREF vref_s vref 200k
VVA va_s 0 {0.39*vdd}
RVA va_s va 20k
VVG vg_s 0 {0.33*vdd}
RVG vg_s vg 20k
* the sequencer's synchroniser inputs: a few fF each
CRL r_lo 0 5f
CRH r_hi 0 5f
CAL a_lo 0 5f
CAH a_hi 0 5f
CGL g_lo 0 5f
CGH g_hi 0 5f
* HC (the high-edge check) low: the edges of normal mode
XMON vdd 0 mon_en ib vref va vg r_lo r_hi a_lo a_hi g_lo g_hi 0 monitor

.control
set num_threads=1
op
let vh = v(vdd)/2
let idd_on_ua = -i(vdd)*1e6
print idd_on_ua
let vrm = (v(xmon.t3)+v(xmon.t6))/2
let vam = (v(xmon.t2)+v(xmon.t5))/2
let vgm = (v(xmon.t1)+v(xmon.t4))/2
let tap_r_lo_v = v(xmon.t3)
let tap_r_hi_v = v(xmon.t6)
let tap_a_lo_v = v(xmon.t2)
let tap_a_hi_v = v(xmon.t5)
let tap_g_lo_v = v(xmon.t1)
let tap_g_hi_v = v(xmon.t4)
print tap_r_lo_v tap_r_hi_v tap_a_lo_v tap_a_hi_v tap_g_lo_v tap_g_hi_v
set vhs = "$&vh"
set vrms = "$&vrm"
set vams = "$&vam"
set vgms = "$&vgm"
set t_r_lo = "$&tap_r_lo_v"
set t_r_hi = "$&tap_r_hi_v"
set t_a_lo = "$&tap_a_lo_v"
set t_a_hi = "$&tap_a_hi_v"
set t_g_lo = "$&tap_g_lo_v"
set t_g_hi = "$&tap_g_hi_v"
* ---- each edge: its input swept around its own tap, the other two inputs at mid-window
* r_lo
alter vva dc = $vams
alter vvg dc = $vgms
let lo = $t_r_lo - 0.04
let hi = $t_r_lo + 0.04
dc vvref $&lo $&hi 0.1m
meas dc trip_r_lo_v when v(r_lo)=$vhs cross=1
let dtrip_r_lo_mv = (trip_r_lo_v - $t_r_lo)*1000
print trip_r_lo_v dtrip_r_lo_mv
* r_hi
alter vva dc = $vams
alter vvg dc = $vgms
let lo = $t_r_hi - 0.04
let hi = $t_r_hi + 0.04
dc vvref $&lo $&hi 0.1m
meas dc trip_r_hi_v when v(r_hi)=$vhs cross=1
let dtrip_r_hi_mv = (trip_r_hi_v - $t_r_hi)*1000
print trip_r_hi_v dtrip_r_hi_mv
* a_lo
alter vvref dc = $vrms
alter vvg dc = $vgms
let lo = $t_a_lo - 0.04
let hi = $t_a_lo + 0.04
dc vva $&lo $&hi 0.1m
meas dc trip_a_lo_v when v(a_lo)=$vhs cross=1
let dtrip_a_lo_mv = (trip_a_lo_v - $t_a_lo)*1000
print trip_a_lo_v dtrip_a_lo_mv
* a_hi
alter vvref dc = $vrms
alter vvg dc = $vgms
let lo = $t_a_hi - 0.04
let hi = $t_a_hi + 0.04
dc vva $&lo $&hi 0.1m
meas dc trip_a_hi_v when v(a_hi)=$vhs cross=1
let dtrip_a_hi_mv = (trip_a_hi_v - $t_a_hi)*1000
print trip_a_hi_v dtrip_a_hi_mv
* g_lo
alter vvref dc = $vrms
alter vva dc = $vams
let lo = $t_g_lo - 0.04
let hi = $t_g_lo + 0.04
dc vvg $&lo $&hi 0.1m
meas dc trip_g_lo_v when v(g_lo)=$vhs cross=1
let dtrip_g_lo_mv = (trip_g_lo_v - $t_g_lo)*1000
print trip_g_lo_v dtrip_g_lo_mv
* g_hi
alter vvref dc = $vrms
alter vva dc = $vams
let lo = $t_g_hi - 0.04
let hi = $t_g_hi + 0.04
dc vvg $&lo $&hi 0.1m
meas dc trip_g_hi_v when v(g_hi)=$vhs cross=1
let dtrip_g_hi_mv = (trip_g_hi_v - $t_g_hi)*1000
print trip_g_hi_v dtrip_g_hi_mv
* ---- supply current with the monitors off (IB left on: the enable gating alone)
alter vvref dc = $vrms
alter vva dc = $vams
alter vvg dc = $vgms
alter ven dc = 0
op
let idd_off_ua = -i(vdd)*1e6
print idd_off_ua
print v(r_lo) v(r_hi) v(a_lo) v(a_hi) v(g_lo) v(g_hi)
.endc
.end
