// thule_model: real-number model of Thule-ref's analog part (reference and window monitor),
// everything but the sequencer. It answers the sequencer's three controls with the six
// comparator bits.
//
// Node equations, T in C and VDD in V (X = vref, va, vg):
//   X(T, VDD) = X_v27 + X_a1 (T - 27) + X_a2 (T - 27)^2 + X_s (VDD - 1.8)
//   vref     += dvref_tm                      in test mode (TM = 1, TS0 = 0)
// Comparator edges (E = r_lo, r_hi, a_lo, a_hi, g_lo, g_hi), k_E the tap's fraction of VDD
// and os_E the comparator's offset referred to its input, string mismatch included:
//   trip_E = k_E VDD + os_E
//   E = MON_EN & (node > trip_E)              (r_ = VREF, a_ = VA, g_ = VG)
// With HC = 1 (the high-edge check) the string's tap of r_lo is held at VSS, so every tap's
// fraction above it becomes (k_E - k_r_lo) / (1 - k_r_lo) and every one at or below it 0:
//   trip_E = max(0, (k_E - k_r_lo) / (1 - k_r_lo)) VDD + os_E        (the switch's drop left out)
// States of the nodes:
//   power-up      from time 0 (or power_up()): the zero values until t_start_us
//   zero          t_collapse_us after TS0 rises: vref = vref_zero, va = va_zero, vg = VDD
//   restart       after TS0 falls from the zero state: the zero values for t_restart_us more
//   normal        otherwise
// TS0 falling before the collapse leaves the nodes normal.
//
// No cubic or cross term: with these four terms a node fitted at five temperatures and the two
// supply ends met the transistors within 0.95 mV (VREF at fs_hot; 0.07 to 0.25 mV at the other
// four corners) at every 5 C from -40 to 105 C and at every supply simulated (`signoff sim
// signoff/thule.toml model --corner C` at the five corners, bgr's leaves extracted,
// 2026-12-24). dvref_tm is kept: the extracted leaves move VREF by 45 to 65 mV in test mode in
// the same runs (the schematic, 2.6 mV at tt with --schematic).
//
// Parameters come from tools/model.py's fit of block simulations at one corner (a file of
// "name value" lines read by load()); every parameter is a module-level real, so a bench may
// also set one hierarchically (m.t_restart_us = 200). The model is event-driven: it
// re-evaluates on every control edge, on a change of vdd, temp_c or any parameter, and at
// the end of each timed state.
`timescale 1ns / 1ps

module thule_model (
    input  logic MON_EN, TM, TS0, HC,                   // from the sequencer
    output logic a_lo, a_hi, r_lo, r_hi, g_lo, g_hi     // comparator bits, to the sequencer
);

  // operating point, set by the bench
  real vdd = 1.8, temp_c = 27.0;
  // node values (V)
  real vref, va, vg;

  // ---- parameters (loaded by load(); 0 until then) ------------------------------------
  real vref_v27, vref_a1, vref_a2, vref_s;
  real va_v27, va_a1, va_a2, va_s;
  real vg_v27, vg_a1, vg_a2, vg_s;
  real k_r_lo, os_r_lo, k_r_hi, os_r_hi;
  real k_a_lo, os_a_lo, k_a_hi, os_a_hi;
  real k_g_lo, os_g_lo, k_g_hi, os_g_hi;
  real t_collapse_us, vref_zero, va_zero;
  real t_restart_us, t_start_us, dvref_tm;

  localparam int N_PARAMS = 30;

  // ---- state: times of the last edges, in us ------------------------------------------
  real t_pwr = 0.0, t_rise = -1.0e9, t_fall = -1.0e9;
  bit  collapsed_at_fall = 1'b0;   // the zero state had been reached when TS0 fell
  bit  zero = 1'b1;                // nodes at their zero values
  real wake = 0.0;                 // written ahead in time: ends a timed state

  function automatic real now_us();
    now_us = $realtime / 1000.0;
  endfunction

  function automatic real poly(input real v27, input real a1, input real a2, input real s);
    real dt;
    dt = temp_c - 27.0;
    poly = v27 + a1 * dt + a2 * dt * dt + s * (vdd - 1.8);
  endfunction

  // trip point of edge e: 0 r_lo, 1 r_hi, 2 a_lo, 3 a_hi, 4 g_lo, 5 g_hi
  function automatic real frac(input real k);
    real f;
    f = (HC === 1'b1) ? (k - k_r_lo) / (1.0 - k_r_lo) : k;
    frac = (f > 0.0) ? f : 0.0;
  endfunction

  function automatic real trip(input int e);
    case (e)
      0: trip = frac(k_r_lo) * vdd + os_r_lo;
      1: trip = frac(k_r_hi) * vdd + os_r_hi;
      2: trip = frac(k_a_lo) * vdd + os_a_lo;
      3: trip = frac(k_a_hi) * vdd + os_a_hi;
      4: trip = frac(k_g_lo) * vdd + os_g_lo;
      default: trip = frac(k_g_hi) * vdd + os_g_hi;
    endcase
  endfunction

  // least distance of the three nodes inside their windows, in V (negative when outside);
  // called in normal mode (HC = 0)
  function automatic real margin();
    real m;
    m = vref - trip(0);
    if (trip(1) - vref < m) m = trip(1) - vref;
    if (va - trip(2) < m) m = va - trip(2);
    if (trip(3) - va < m) m = trip(3) - va;
    if (vg - trip(4) < m) m = vg - trip(4);
    if (trip(5) - vg < m) m = trip(5) - vg;
    margin = m;
  endfunction

  // wake the model at time at_us (1 ps late, so that the timed state has ended there)
  task automatic wake_at(input real at_us);
    wake <= #((at_us - now_us()) * 1000.0 + 0.001) at_us;
  endtask

  task automatic update();
    real t;
    t = now_us();
    if (t - t_pwr < t_start_us) begin
      zero = 1'b1;
      wake_at(t_pwr + t_start_us);
    end else if (TS0) begin
      zero = (t - t_rise >= t_collapse_us);
      if (!zero) wake_at(t_rise + t_collapse_us);
    end else begin
      zero = collapsed_at_fall && (t - t_fall < t_restart_us);
      if (zero) wake_at(t_fall + t_restart_us);
    end
    if (zero) begin
      vref = vref_zero;
      va   = va_zero;
      vg   = vdd;
    end else begin
      vref = poly(vref_v27, vref_a1, vref_a2, vref_s) + ((TM && !TS0) ? dvref_tm : 0.0);
      va   = poly(va_v27, va_a1, va_a2, va_s);
      vg   = poly(vg_v27, vg_a1, vg_a2, vg_s);
    end
    r_lo = MON_EN && (vref > trip(0));
    r_hi = MON_EN && (vref > trip(1));
    a_lo = MON_EN && (va > trip(2));
    a_hi = MON_EN && (va > trip(3));
    g_lo = MON_EN && (vg > trip(4));
    g_hi = MON_EN && (vg > trip(5));
  endtask

  // a new power-up: the zero values until t_start_us from now
  task automatic power_up();
    t_pwr = now_us();
    t_rise = -1.0e9;
    t_fall = -1.0e9;
    collapsed_at_fall = 1'b0;
    update();
  endtask

  // TS0's edges are taken here, before the nodes are evaluated, so that one block sees them
  // in order.
  logic ts0_seen = 1'b0;
  always @(MON_EN or TM or TS0 or HC or vdd or temp_c or wake or t_pwr
           or vref_v27 or vref_a1 or vref_a2 or vref_s or va_v27 or va_a1 or va_a2 or va_s
           or vg_v27 or vg_a1 or vg_a2 or vg_s
           or k_r_lo or os_r_lo or k_r_hi or os_r_hi or k_a_lo or os_a_lo or k_a_hi or os_a_hi
           or k_g_lo or os_g_lo or k_g_hi or os_g_hi
           or t_collapse_us or vref_zero or va_zero or t_restart_us or t_start_us or dvref_tm)
  begin
    if (TS0 === 1'b1 && ts0_seen !== 1'b1) t_rise = now_us();
    if (TS0 === 1'b0 && ts0_seen === 1'b1) begin
      t_fall = now_us();
      collapsed_at_fall = (t_fall - t_rise >= t_collapse_us);
    end
    ts0_seen = TS0;
    update();
  end

  // ---- parameter file -----------------------------------------------------------------
  // The parameters by index, in the order of the declarations above.
  function automatic string param_name(input int i);
    case (i)
      0: param_name = "vref_v27";
      1: param_name = "vref_a1";
      2: param_name = "vref_a2";
      3: param_name = "vref_s";
      4: param_name = "va_v27";
      5: param_name = "va_a1";
      6: param_name = "va_a2";
      7: param_name = "va_s";
      8: param_name = "vg_v27";
      9: param_name = "vg_a1";
      10: param_name = "vg_a2";
      11: param_name = "vg_s";
      12: param_name = "k_r_lo";
      13: param_name = "os_r_lo";
      14: param_name = "k_r_hi";
      15: param_name = "os_r_hi";
      16: param_name = "k_a_lo";
      17: param_name = "os_a_lo";
      18: param_name = "k_a_hi";
      19: param_name = "os_a_hi";
      20: param_name = "k_g_lo";
      21: param_name = "os_g_lo";
      22: param_name = "k_g_hi";
      23: param_name = "os_g_hi";
      24: param_name = "t_collapse_us";
      25: param_name = "vref_zero";
      26: param_name = "va_zero";
      27: param_name = "t_restart_us";
      28: param_name = "t_start_us";
      29: param_name = "dvref_tm";
      default: param_name = "";
    endcase
  endfunction

  task automatic set_param(input int i, input real v);
    case (i)
      0: vref_v27 = v;
      1: vref_a1 = v;
      2: vref_a2 = v;
      3: vref_s = v;
      4: va_v27 = v;
      5: va_a1 = v;
      6: va_a2 = v;
      7: va_s = v;
      8: vg_v27 = v;
      9: vg_a1 = v;
      10: vg_a2 = v;
      11: vg_s = v;
      12: k_r_lo = v;
      13: os_r_lo = v;
      14: k_r_hi = v;
      15: os_r_hi = v;
      16: k_a_lo = v;
      17: os_a_lo = v;
      18: k_a_hi = v;
      19: os_a_hi = v;
      20: k_g_lo = v;
      21: os_g_lo = v;
      22: k_g_hi = v;
      23: os_g_hi = v;
      24: t_collapse_us = v;
      25: vref_zero = v;
      26: va_zero = v;
      27: t_restart_us = v;
      28: t_start_us = v;
      29: dvref_tm = v;
    endcase
  endtask

  // Reads "name value" lines ('#' starts a comment) into the parameters. An unknown name,
  // a line that is not "name value", a name given twice or a parameter left out is fatal.
  task automatic load(input string file);
    int fd, n, idx, lineno;
    string line, name, rest;
    real v;
    bit seen[N_PARAMS];
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "thule_model: cannot read %s", file);
    foreach (seen[i]) seen[i] = 1'b0;
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      rest = "";
      n = $sscanf(line, "%s %f %s", name, v, rest);
      if (n <= 0 || name == "") continue;  // blank or comment
      if (n != 2) $fatal(1, "thule_model: %s:%0d: expected 'name value': %s", file, lineno, line);
      idx = -1;
      for (int i = 0; i < N_PARAMS; i++) if (param_name(i) == name) idx = i;
      if (idx < 0) $fatal(1, "thule_model: %s:%0d: unknown parameter %s", file, lineno, name);
      if (seen[idx]) $fatal(1, "thule_model: %s:%0d: %s given twice", file, lineno, name);
      seen[idx] = 1'b1;
      set_param(idx, v);
    end
    $fclose(fd);
    for (int i = 0; i < N_PARAMS; i++)
      if (!seen[i]) $fatal(1, "thule_model: %s: parameter %s missing", file, param_name(i));
    update();
  endtask

endmodule
