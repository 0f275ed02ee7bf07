// tb_model: the real-number model (model/thule_model.sv) around the real sequencer
// (rtl/thule_seq.sv), for the model and falsefail benches (tools/model.py, tools/falsefail.py).
//
// Plusargs:
//   +params=FILE   the model's parameters ("name value" lines), required
//   +vdd=V +temp=C the corner's supply and temperature for the self-test, required
//   +points=FILE   "vdd temp" lines: prints "point VDD TEMP VREF VA VG" for each, in normal mode
//   +margins       prints "margin VDD MARGIN_V" at 1.62 and 1.98 V at the corner's temperature
//   +selftest      one whole self-test at the corner: prints "selftest PASS T_DONE_US MARGIN_V"
//   +draws=FILE    one self-test per line "dvref dva dvg dos_r_lo dos_r_hi dos_a_lo dos_a_hi
//                  dos_g_lo dos_g_hi" (V, added to the loaded nominal values), each from a new
//                  power-up and reset; prints "draw I PASS MARGIN_V" for each
// Every self-test is the power-up run: power-up at its start (the model's nodes at their zero
// values for t_start_us), RST_N released when the supply would reach 1.62 V on a 10 us ramp
// (as in benches/selftest.sp), START low: the release starts the self-test; PASS read when
// DONE rises. MARGIN_V is the model's least window margin 40 us
// into the ON wait (normal mode, monitors on). A self-test whose DONE does not rise within
// 400 clock cycles is fatal, as is a missing or garbled input. The last line is "end".
`timescale 1ns / 1ps

module tb_model;

  localparam int T_CLK = 1000;  // 1 MHz, rising edges at 500 ns + k us

  logic CLK = 1'b0;
  logic RST_N = 1'b0, START = 1'b0;
  wire a_lo, a_hi, r_lo, r_hi, g_lo, g_hi;
  wire MON_EN, TM, TS0, HC, BUSY, DONE, PASS;

  thule_model m (
      .MON_EN(MON_EN), .TM(TM), .TS0(TS0), .HC(HC),
      .a_lo(a_lo), .a_hi(a_hi), .r_lo(r_lo), .r_hi(r_hi), .g_lo(g_lo), .g_hi(g_hi)
  );

  thule_seq dut (
      .CLK(CLK), .RST_N(RST_N), .START(START),
      .a_lo(a_lo), .a_hi(a_hi), .r_lo(r_lo), .r_hi(r_hi), .g_lo(g_lo), .g_hi(g_hi),
      .MON_EN(MON_EN), .TM(TM), .TS0(TS0), .HC(HC), .BUSY(BUSY), .DONE(DONE), .PASS(PASS)
  );

  always #(T_CLK / 2) CLK = ~CLK;

  real corner_vdd, corner_temp;

  // One self-test from a new power-up. pass: PASS at DONE; margin: the model's least window
  // margin 40 us into the ON wait.
  task automatic selftest(output bit pass, output real t_done_us, output real margin);
    real t0;
    int k;
    m.vdd = corner_vdd;
    m.temp_c = corner_temp;
    RST_N = 1'b0;
    START = 1'b0;
    #1;
    m.power_up();
    t0 = $realtime;
    #(10000.0 * 1.62 / corner_vdd);
    RST_N = 1'b1;
    @(posedge MON_EN);
    #40000;
    margin = m.margin();
    k = 0;
    while (DONE !== 1'b1 && k < 400) begin
      @(posedge CLK);
      k++;
    end
    if (DONE !== 1'b1) $fatal(1, "tb_model: DONE did not rise within 400 cycles of MON_EN");
    pass = (PASS === 1'b1);
    t_done_us = ($realtime - t0) / 1000.0;
  endtask

  initial begin
    string pfile, file, line;
    int fd, n, i;
    real v, t, d[9];
    real base[9];
    bit pass;
    real t_done, mrg;

    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "tb_model: no +params=FILE");
    if (!$value$plusargs("vdd=%f", corner_vdd)) $fatal(1, "tb_model: no +vdd=V");
    if (!$value$plusargs("temp=%f", corner_temp)) $fatal(1, "tb_model: no +temp=C");
    m.load(pfile);

    // node values in normal mode: past the power-up
    #((m.t_start_us + 1.0) * 1000.0);
    if (m.zero) $fatal(1, "tb_model: the model is still in its power-up state");

    if ($value$plusargs("points=%s", file)) begin
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "tb_model: cannot read %s", file);
      while (!$feof(fd)) begin
        line = "";
        if ($fgets(line, fd) == 0) break;
        n = $sscanf(line, "%f %f", v, t);
        if (n == -1) continue;
        if (n != 2) $fatal(1, "tb_model: %s: expected 'vdd temp': %s", file, line);
        m.vdd = v;
        m.temp_c = t;
        #1;
        $display("point %.4f %.2f %.9f %.9f %.9f", v, t, m.vref, m.va, m.vg);
      end
      $fclose(fd);
    end

    if ($test$plusargs("margins")) begin
      m.temp_c = corner_temp;
      m.vdd = 1.62;
      #1 $display("margin 1.62 %.9f", m.margin());
      m.vdd = 1.98;
      #1 $display("margin 1.98 %.9f", m.margin());
    end

    if ($test$plusargs("selftest")) begin
      selftest(pass, t_done, mrg);
      $display("selftest %0d %.3f %.9f", pass, t_done, mrg);
    end

    if ($value$plusargs("draws=%s", file)) begin
      base = '{m.vref_v27, m.va_v27, m.vg_v27, m.os_r_lo, m.os_r_hi, m.os_a_lo, m.os_a_hi,
               m.os_g_lo, m.os_g_hi};
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "tb_model: cannot read %s", file);
      i = 0;
      while (!$feof(fd)) begin
        line = "";
        if ($fgets(line, fd) == 0) break;
        n = $sscanf(line, "%f %f %f %f %f %f %f %f %f", d[0], d[1], d[2], d[3], d[4], d[5],
                    d[6], d[7], d[8]);
        if (n == -1) continue;
        if (n != 9) $fatal(1, "tb_model: %s: draw %0d: expected nine numbers", file, i);
        m.vref_v27 = base[0] + d[0];
        m.va_v27   = base[1] + d[1];
        m.vg_v27   = base[2] + d[2];
        m.os_r_lo  = base[3] + d[3];
        m.os_r_hi  = base[4] + d[4];
        m.os_a_lo  = base[5] + d[5];
        m.os_a_hi  = base[6] + d[6];
        m.os_g_lo  = base[7] + d[7];
        m.os_g_hi  = base[8] + d[8];
        selftest(pass, t_done, mrg);
        $display("draw %0d %0d %.9f", i, pass, mrg);
        i++;
      end
      $fclose(fd);
    end
    $display("end");
    $finish;
  end

endmodule
