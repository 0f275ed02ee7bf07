* Thule-ref hc_switch: the threshold string alone (cells/win_string.spice, schematic) with
* MON_EN high, at an operating point with HC low and with HC high: the taps t3, t5 and t6 and the
* supply current with the high-edge check on (design review R22). Plain ngspice, run from
* benches/. The corner, temperature and supply are the .lib line, .temp and the two sources:
* edited for ss at -40 C and 1.62 V and for ff at 105 C and 1.98 V; the leakage of the HC switch
* is read against the same deck with XMHC taken out of a copy of the string.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/win_string.spice
.temp 27
Vdd vdd 0 1.8
Ven en 0 1.8
Vhc hc 0 0
X1 vdd 0 en t1 t2 t3 t4 t5 t6 hc win_string
.control
op
let t3lo = v(t3)
let t6lo = v(t6)
alter vhc dc=1.8
op
echo "HC=1: t3=$&v(t3) t5=$&v(t5) t6=$&v(t6) idd=$&i(vdd); HC=0: t3=$&op1.t3lo t6=$&op1.t6lo"
.endc
.end
