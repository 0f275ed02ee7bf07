* bgr_opamp block bench: open-loop gain, unity-gain frequency, supply current, tail margin, VG range, zero state, offset, bias start-up and VG floor at rest
* The op-amp alone at its operating point: OPN at 0.42 V through 10 kohm; OPP held at DC by a
* servo (0.6 x VA through a 1 MH inductor, open above a few mHz) and driven in AC through 1 F.
* The output drives bgr_mirror with its three legs into 140 kohm (VA about 0.7 V), so VG sits at
* the core's own working point. A second servo (B source through an inductor) places VG at
* chosen levels for the VG range. Mismatch: MC_MM_SWITCH=1; the nominal figures are taken with
* it switched off by alterparam, the offsets with it on, one seed after another.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param MC_MM_SWITCH=1
.include ../cells/bgr_opamp.spice
.include ../cells/bgr_mirror.spice

* supplies: the op-amp's own pin, so that its current is read alone
Vdda vdda 0 dc {vdd} ac 0
Vddm vddm 0 dc {vdd} ac 0
* MON_EN low (normal mode) through 1 kohm
Ven en0 0 dc 0
Ren en0 en 1k
* OPN: 0.42 V through 10 kohm
Vn nn 0 dc 0.42
Rn nn opn 10k
* OPP: AC drive through 1 F; DC from one of two servos through 1 MH, or from vpdc through 1 Gohm
Vpac pac 0 dc 0 ac 0
Cs opp pac 1
Rd1 va tap 400k
Rd2 tap 0 600k
Ls1 tap s1 1e6
Rs1 s1 opp 1
Vvt vt 0 dc 0.9
Bsv s2a 0 v = 0.42 + v(vt) - v(vg)
Ls2 s2a s2 1e6
Rs2 s2 opp 1e15
Vpdc pdc 0 dc 0.42
Rpdc pdc opp 1e9

* NI on the supply: the slew boost off, as after the start-up's release
X1 vdda 0 opp opn vg en ibn vbn vdda bgr_opamp
XM vddm 0 vg vbn va vb vr bgr_mirror
Ra va 0 140k
Rb vb 0 140k
Rr vr 0 140k

.control
set num_threads=1
set rndseed=1
* values are kept in string variables: every analysis opens a new plot
* ---------------- nominal devices ----------------
alterparam mc_mm_switch=0
reset
op
let t = v(vdda)
set vdds = "$&t"
let t = -i(vdda)*1e6
echo "idd_opamp_ua = $&t"
let t = (v(opp)-v(opn))
set vos0 = "$&t"
let t = t*1e3
echo "vos_sys_mv = $&t"
let t = v(vg)
echo "vg_op_v = $&t"
let t = (abs(@m.x1.xpt.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.x1.xpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "tail_margin_op_mv = $&t"
* the bias start-up at the working point: its reference current (drawn twice: the reference and
* its mirror on sw), sw (near VDD: the injector is off) and the injector's leakage into vbn
let t = @m.x1.xsrd.msky130_fd_pr__nfet_01v8[id]*1e6
echo "bias_ref_ua = $&t"
let t = $vdds - v(x1.sw)
echo "bias_sw_below_vdd_v = $&t"
let t = -@m.x1.xss.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
echo "bias_inj_leak_na = $&t"
* the VG floor XVF at the working point (off: its current flows into o1)
let t = @m.x1.xvf.msky130_fd_pr__nfet_01v8[id]*1e9
echo "vg_floor_leak_na = $&t"

* offset contributions: input-referred shift for a 1 mV step added to each matched device's Vt,
* times that device's sigma(Vt) = Avt/sqrt(W L) (nfet_01v8 3.356 mV um, pfet_01v8_lvt 10.89),
* W and L read from the instance
set acc = "0"
foreach dev m.x1.xp1.msky130_fd_pr__pfet_01v8_lvt m.x1.xp2.msky130_fd_pr__pfet_01v8_lvt
  let d0 = @{$dev}[delvto]
  set d0s = "$&d0"
  let d1 = d0 + 1e-3
  set d1s = "$&d1"
  alter @{$dev}[delvto] = $d1s
  op
  let t = $acc + (((v(opp)-v(opn))-$vos0)/1e-3*10.89e-3/sqrt(@{$dev}[w]*@{$dev}[l]*1e12))^2
  set acc = "$&t"
  alter @{$dev}[delvto] = $d0s
end
let t = sqrt($acc)*1e3
set sig_pair = "$&t"
echo "sig_pair_mv = $&t"
set acc = "0"
foreach dev m.x1.xn1a.msky130_fd_pr__nfet_01v8 m.x1.xn1b.msky130_fd_pr__nfet_01v8 m.x1.xn1c.msky130_fd_pr__nfet_01v8 m.x1.xn2a.msky130_fd_pr__nfet_01v8 m.x1.xn2b.msky130_fd_pr__nfet_01v8 m.x1.xn2c.msky130_fd_pr__nfet_01v8
  let d0 = @{$dev}[delvto]
  set d0s = "$&d0"
  let d1 = d0 + 1e-3
  set d1s = "$&d1"
  alter @{$dev}[delvto] = $d1s
  op
  let t = $acc + (((v(opp)-v(opn))-$vos0)/1e-3*3.356e-3/sqrt(@{$dev}[w]*@{$dev}[l]*1e12))^2
  set acc = "$&t"
  alter @{$dev}[delvto] = $d0s
end
let t = sqrt($acc)*1e3
set sig_sinks = "$&t"
echo "sig_sinks_mv = $&t"
set acc = "0"
foreach dev m.x1.xmr1.msky130_fd_pr__nfet_01v8 m.x1.xmr2.msky130_fd_pr__nfet_01v8
  let d0 = @{$dev}[delvto]
  set d0s = "$&d0"
  let d1 = d0 + 1e-3
  set d1s = "$&d1"
  alter @{$dev}[delvto] = $d1s
  op
  let t = $acc + (((v(opp)-v(opn))-$vos0)/1e-3*3.356e-3/sqrt(@{$dev}[w]*@{$dev}[l]*1e12))^2
  set acc = "$&t"
  alter @{$dev}[delvto] = $d0s
end
let t = sqrt($acc)*1e3
set sig_mirror = "$&t"
echo "sig_mirror_mv = $&t"
set acc = "0"
foreach dev m.x1.xt1.msky130_fd_pr__pfet_01v8_lvt m.x1.xt2.msky130_fd_pr__pfet_01v8_lvt
  let d0 = @{$dev}[delvto]
  set d0s = "$&d0"
  let d1 = d0 + 1e-3
  set d1s = "$&d1"
  alter @{$dev}[delvto] = $d1s
  op
  let t = $acc + (((v(opp)-v(opn))-$vos0)/1e-3*10.89e-3/sqrt(@{$dev}[w]*@{$dev}[l]*1e12))^2
  set acc = "$&t"
  alter @{$dev}[delvto] = $d0s
end
let t = sqrt($acc)*1e3
set sig_top = "$&t"
echo "sig_top_mv = $&t"
set acc = "0"
foreach dev m.x1.xc1.msky130_fd_pr__nfet_01v8 m.x1.xc2.msky130_fd_pr__nfet_01v8
  let d0 = @{$dev}[delvto]
  set d0s = "$&d0"
  let d1 = d0 + 1e-3
  set d1s = "$&d1"
  alter @{$dev}[delvto] = $d1s
  op
  let t = $acc + (((v(opp)-v(opn))-$vos0)/1e-3*3.356e-3/sqrt(@{$dev}[w]*@{$dev}[l]*1e12))^2
  set acc = "$&t"
  alter @{$dev}[delvto] = $d0s
end
foreach dev m.x1.xtc1.msky130_fd_pr__pfet_01v8_lvt m.x1.xtc2.msky130_fd_pr__pfet_01v8_lvt
  let d0 = @{$dev}[delvto]
  set d0s = "$&d0"
  let d1 = d0 + 1e-3
  set d1s = "$&d1"
  alter @{$dev}[delvto] = $d1s
  op
  let t = $acc + (((v(opp)-v(opn))-$vos0)/1e-3*10.89e-3/sqrt(@{$dev}[w]*@{$dev}[l]*1e12))^2
  set acc = "$&t"
  alter @{$dev}[delvto] = $d0s
end
let t = sqrt($acc)*1e3
set sig_casc = "$&t"
echo "sig_casc_mv = $&t"
let t = sqrt(($sig_pair)^2+($sig_sinks)^2+($sig_mirror)^2+($sig_top)^2+($sig_casc)^2)
echo "sig_total_mv = $&t"

* open-loop gain and unity-gain frequency at the working point
op
alter @vpac[acmag] = 1
ac dec 20 0.1 100meg
let a = v(vg)/v(opp)
let adb = db(a)
meas ac gain_db find adb at=1
meas ac ugf when adb=0
let t = ugf/1e3
echo "ugf_khz = $&t"
let t = adb[0]
meas ac a10k find adb at=10k
set a10k = "$&a10k"
* input-referred supply rejection at 10 kHz (VG should follow VDD; its error over the gain)
alter @vpac[acmag] = 0
alter @vdda[acmag] = 1
alter @vddm[acmag] = 1
ac dec 20 0.1 100meg
let edb = db(v(vg)-1)
meas ac e10k find edb at=10k
let t = $a10k - e10k
echo "psrr_in_10k_db = $&t"
alter @vdda[acmag] = 0
alter @vddm[acmag] = 0

* VG range: VG placed by the second servo, open-loop gain at each level
alter rs1 = 1e15
alter rs2 = 1
alter @vpac[acmag] = 1
alter vvt dc = 0.2
op
let t = v(vg)
echo "vg_low_v = $&t"
let t = @m.x1.xvf.msky130_fd_pr__nfet_01v8[id]*1e9
echo "vg_floor_leak_vg02_na = $&t"
ac lin 1 1 1
let t = db(v(vg)/v(opp))
echo "gain_vg02_db = $&t"
let t = $vdds - 0.5
set vtops = "$&t"
alter vvt dc = $vtops
op
let t = v(vg)
echo "vg_top_v = $&t"
ac lin 1 1 1
let t = db(v(vg)/v(opp))
echo "gain_vgtop_db = $&t"
* lowest and highest VG with at least 80 dB of open-loop gain (10 mV steps): the range in
* which the loop keeps an error under 1e-4
set vgmin = "0"
set vgmax = "0"
let t = 0.02
set vss = "$&t"
let k = 0
set kk = "0"
while $kk < 200
  let t = 0.02 + 0.01*$kk
  set vss = "$&t"
  if $vss < $vdds
    alter vvt dc = $vss
    op
    let vgk = v(vg)
    set vgks = "$&vgk"
    ac lin 1 1 1
    let gk = db(v(vg)/v(opp))
    if gk >= 80
      if $vgmin = 0
        set vgmin = "$vgks"
      end
      set vgmax = "$vgks"
    end
  end
  let t = $kk + 1
  set kk = "$&t"
end
echo "vg_min_v = $vgmin"
echo "vg_max_v = $vgmax"

* zero state: OPN = 0 V, OPP = 60 mV, no servo: VG must rail high
alter rs2 = 1e15
alter vn dc = 0
alter vpdc dc = 0.06
op
let t = v(vg)
echo "vg_zero_v = $&t"
* IBN line: on with MON_EN = 1
alter ven dc = $vdds
op
let t = @m.x1.xid.msky130_fd_pr__nfet_01v8[id]*1e6
echo "ibn_on_ua = $&t"
let t = -i(vdda)*1e6
echo "idd_mon_on_ua = $&t"

* tail margin at the top of the regulating input range (0.51 V, design review R2)
reset
alter vn dc = 0.51
op
let t = (abs(@m.x1.xpt.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.x1.xpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "tail_margin_mv = $&t"

* ---------------- mismatch on: offset per seed ----------------
alterparam mc_mm_switch=1
set s1 = "0"
set s2 = "0"
set nseed = "10"
set kk = "0"
while $kk < $nseed
  let t = $rndseed + $kk
  set seed = "$&t"
  setseed $seed
  reset
  op
  let vos = (v(opp)-v(opn))*1e3
  echo "vos_seed$seed""_mv = $&vos"
  let t = $s1 + vos
  set s1 = "$&t"
  let t = $s2 + vos^2
  set s2 = "$&t"
  let t = $kk + 1
  set kk = "$&t"
end
let m = $s1/$nseed
echo "vos_mean_mv = $&m"
let t = sqrt($s2/$nseed - m^2)
echo "vos_sigma_mv = $&t"
.endc
.end
