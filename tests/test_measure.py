"""Short tests of tools/measure.py: known answers, worst-case order, bad input."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure as m  # noqa: E402


def write(tmp_path, name, rows):
    p = tmp_path / name
    p.write_text("\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")
    return str(tmp_path)


def test_box_tc_known_answer():
    # 1.000 V +/- 4.35 mV over 145 C: (8.7 mV) / (1 V x 145 C) = 60 ppm/C
    t = [-40, 0, 27, 60, 105]
    v = [0.99565, 1.0, 1.00435, 1.0, 1.0]
    assert m.box_tc_ppm(t, v) == pytest.approx(60.0, rel=0.01)


def test_box_tc_order_does_not_matter():
    t = [-40, 27, 105]
    a = m.box_tc_ppm(t, [1.002, 1.0, 0.998])
    b = m.box_tc_ppm(t, [0.998, 1.0, 1.002])
    assert a == pytest.approx(b) and a == pytest.approx(4e-3 / 145 * 1e6, rel=1e-3)


def test_box_tc_bad_input():
    with pytest.raises(m.MeasureError):
        m.box_tc_ppm([27], [1.0])
    with pytest.raises(m.MeasureError):
        m.box_tc_ppm([1, 2], [1.0])


def test_crossing_edges():
    x = [0, 1, 2, 3, 4]
    y = [0, 1, 0, 1, 0]
    assert m.crossing(x, y, 0.5, rising=True) == pytest.approx(0.5)
    assert m.crossing(x, y, 0.5, rising=False) == pytest.approx(1.5)
    assert m.crossing(x, y, 0.5, rising=True, after=1) == pytest.approx(2.5)
    assert m.crossing(x, y, 2.0) is None


def exp_settle(tau, t0=10e-6, n=4000, tend=200e-6, final=1.0):
    t = [tend * i / n for i in range(n + 1)]
    v = [0.0 if ti < t0 else final * (1 - math.exp(-(ti - t0) / tau)) for ti in t]
    return t, v


def test_settle_time_first_order():
    # 1% of a first-order step: tau x ln(100) = 4.6 tau
    t, v = exp_settle(5e-6)
    ts = m.settle_time(t, v, 10e-6, 0.01, final=1.0)
    assert ts == pytest.approx(5e-6 * math.log(100), rel=0.03)


def test_settle_time_already_settled_and_wrong_end():
    t = [0, 1, 2, 3]
    assert m.settle_time(t, [1, 1, 1, 1], 0, 0.01) == 0.0
    with pytest.raises(m.MeasureError):
        m.settle_time(t, [1, 1, 1, 2], 0, 0.01, final=1.0)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, [1, 1, 1, 1], 5, 0.01)


def test_startup_rejects_wrong_level(tmp_path):
    # the core sticks at 0.6 V: settles early to a wrong value -> the time is the whole record
    rows = []
    for i in range(201):
        t = i * 1e-6
        vdd = min(1.8, 1.8 * t / 10e-6)
        rows.append([t, vdd, t, 0.6, t, 0.075])
    d = write(tmp_path, "startup.dat", rows)
    out = run_cmd(lambda x: m.cmd_startup(x, temp_c=27.0), d)
    assert out["vref_final_v"] == pytest.approx(0.6)
    t0 = 9e-6
    assert out["t_start_us"] == pytest.approx((200e-6 - t0) * 1e6, rel=1e-3)


def test_startup_good(tmp_path):
    t, v = exp_settle(4e-6, t0=9e-6)
    rows = [[ti, min(1.8, 1.8 * ti / 10e-6), ti, vi, ti, 0.075] for ti, vi in zip(t, v)]
    d = write(tmp_path, "startup.dat", rows)
    out = run_cmd(lambda x: m.cmd_startup(x, temp_c=27.0), d)
    assert out["t_start_us"] == pytest.approx(4 * math.log(100), rel=0.05)
    assert out["t_bias_us"] == 0.0
    assert abs(out["bias_err_pct"]) < 0.1


def test_startup_peak(tmp_path):
    # a spike of 0.7 V at 12 us (one sample, 1.23 V in all): the peak is that sample, whatever
    # its place in the record; a record that only rises peaks at its end
    t, v = exp_settle(4e-6, t0=9e-6)
    v = [vi + (0.7 if abs(ti - 12e-6) < 1e-9 else 0.0) for ti, vi in zip(t, v)]
    assert max(v) > 1.2
    rows = [[ti, min(1.8, 1.8 * ti / 10e-6), ti, vi, ti, 0.075] for ti, vi in zip(t, v)]
    out = run_cmd(lambda x: m.cmd_startup(x, temp_c=27.0), write(tmp_path, "startup.dat", rows))
    assert out["vref_peak_v"] == pytest.approx(max(v), rel=1e-4)
    rows = [[ti, min(1.8, 1.8 * ti / 10e-6), ti, -vi, ti, 0.075] for ti, vi in zip(t, v)]
    rows[-1][3] = 1.0
    out = run_cmd(lambda x: m.cmd_startup(x, temp_c=27.0), write(tmp_path, "startup.dat", rows))
    assert out["vref_peak_v"] == pytest.approx(1.0)


def test_startup_rejects_wrong_bias(tmp_path, monkeypatch):
    # the bias settles at half its design value: settled, but wrong -> the whole record
    t, v = exp_settle(4e-6, t0=9e-6)
    rows = [[ti, min(1.8, 1.8 * ti / 10e-6), ti, vi, ti, 0.0375] for ti, vi in zip(t, v)]
    d = write(tmp_path, "startup.dat", rows)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    out = run_cmd(m.cmd_startup, d)
    assert out["bias_err_pct"] == pytest.approx(-50.0, abs=0.1)
    assert out["t_bias_us"] == pytest.approx((t[-1] - 9e-6) * 1e6, rel=1e-3)
    assert out["t_start_us"] == pytest.approx(4 * math.log(100), rel=0.05)
    # the design value follows absolute temperature: 75 mV at 27 C is 20% low at 102 C
    out = run_cmd(lambda x: m.cmd_startup(x, temp_c=102.0), write(tmp_path, "startup.dat",
                  [[r[0], r[1], r[2], r[3], r[4], 0.075] for r in rows]))
    assert out["bias_err_pct"] == pytest.approx(-20.0, abs=0.1)


def test_startup_needs_temperature(tmp_path, monkeypatch):
    t, v = exp_settle(4e-6, t0=9e-6)
    rows = [[ti, min(1.8, 1.8 * ti / 10e-6), ti, vi, ti, 0.075] for ti, vi in zip(t, v)]
    d = write(tmp_path, "startup.dat", rows)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(m.MeasureError):
        m.cmd_startup(d)
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(m.MeasureError):
        m.cmd_startup(d)


def run_cmd(fn, d, capsys=None):
    import contextlib
    import io
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        fn(d)
    out = {}
    for line in buf.getvalue().splitlines():
        if line.startswith("#"):
            continue
        k, v = line.split(" = ")
        out[k] = float(v)
    return out


def test_psrr_known_answer():
    f = [1e3, 1e4, 1e5]
    # |vout/vdd| = 0.01 at 10 kHz -> 40 dB; a factor of 2 is 6 dB off
    re = [0.001, 0.01, 0.1]
    im = [0.0, 0.0, 0.0]
    assert m.psrr_db(f, re, im) == pytest.approx(40.0, abs=0.01)
    with pytest.raises(m.MeasureError):
        m.psrr_db(f, [0.0] * 3, im)
    with pytest.raises(m.MeasureError):
        m.psrr_db(f, re, im, f0=1e6)


def test_psrr_command_reads_both_files(tmp_path):
    # VREF 0.01 (40 dB) and the VREF leg alone 0.03 (30.5 dB) at 10 kHz; the two files must not
    # be swapped, and a missing leg file fails the command
    f = [1e3, 1e4, 1e5]
    write(tmp_path, "psrr.dat", [[fi, 0.01, fi, 0.0] for fi in f])
    with pytest.raises(m.MeasureError):
        run_cmd(m.cmd_psrr, str(tmp_path))
    write(tmp_path, "psrr_leg.dat", [[fi, 0.0, fi, -0.03] for fi in f])
    out = run_cmd(m.cmd_psrr, str(tmp_path))
    assert out["psrr_10k_db"] == pytest.approx(40.0, abs=0.01)
    assert out["psrr_leg_10k_db"] == pytest.approx(-20 * math.log10(0.03), abs=0.01)


def one_pole_two(f, a0, p1, p2):
    s = [complex(0, fi) for fi in f]
    return [a0 / ((1 + x / p1) * (1 + x / p2)) for x in s]


def test_loop_margin_two_poles():
    # A0 = 1000, poles at 1 kHz and at the crossover: PM = 45 deg
    f = [10 ** (1 + 5 * i / 2000) for i in range(2001)]
    p2 = 1e6
    t = one_pole_two(f, 1000.0, 1e3 * math.sqrt(2) / 1.0, p2)
    # crossover of a0*p1/f with the p2 term: choose p1 so |T| = 1 at f = p2
    a0 = 1000.0
    p1 = p2 * math.sqrt(2) / a0
    t = one_pole_two(f, a0, p1, p2)
    pm, fc, g0 = m.loop_margin(f, [x.real for x in t], [x.imag for x in t])
    assert fc == pytest.approx(p2, rel=0.02)
    assert pm == pytest.approx(45.0 + math.degrees(math.atan(p1 / p2)), abs=0.5)
    assert g0 == pytest.approx(60.0, abs=0.01)


def test_loop_margin_positive_feedback_fails():
    f = [1, 10, 100]
    with pytest.raises(m.MeasureError):
        m.loop_margin(f, [-10, -5, -0.5], [0, 0, 0])
    with pytest.raises(m.MeasureError):
        m.loop_margin(f, [10, 5, 2], [0, 0, 0])


def test_gain_margin_three_equal_poles():
    # T = A0 / (1 + j f/1k)^3 reaches -180 deg at f = sqrt(3) kHz, where |1 + j sqrt 3| = 2:
    # |T| = A0 / 8, so A0 = 4 gives a gain margin of +6.02 dB and A0 = 16 gives -6.02 dB
    f = [10 ** (1 + 4 * i / 4000) for i in range(4001)]
    for a0, gm_ref in ((4.0, 6.0206), (16.0, -6.0206)):
        t = [a0 / (1 + 1j * x / 1e3) ** 3 for x in f]
        gm = m.gain_margin(f, [x.real for x in t], [x.imag for x in t])
        assert gm == pytest.approx(gm_ref, abs=0.02)
    # one pole never reaches -180 deg
    t = [100 / (1 + 1j * x / 1e3) for x in f]
    assert m.gain_margin(f, [x.real for x in t], [x.imag for x in t]) is None


def test_cmd_loop_reads_both_modes(tmp_path):
    f = [10 ** (6 * i / 1200) for i in range(1201)]
    rows_n, rows_t = [], []
    for x in f:
        tn = 1000 / ((1 + 1j * x / 1e2) * (1 + 1j * x / 1e6))
        tt = 100 / ((1 + 1j * x / 1e2) * (1 + 1j * x / 1e6))
        rows_n.append([x, tn.real, x, tn.imag])
        rows_t.append([x, tt.real, x, tt.imag])
    write(tmp_path, "loop.dat", rows_n)
    d = write(tmp_path, "loop_test.dat", rows_t)
    out = run_cmd(m.cmd_loop, d)
    assert out["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert out["gain_test_db"] == pytest.approx(40.0, abs=0.01)
    # crossover near a0 * 100 Hz: 100 kHz normal, 10 kHz test
    assert out["ugf_khz"] == pytest.approx(100.0, rel=0.02)
    assert out["ugf_test_khz"] == pytest.approx(10.0, rel=0.02)
    assert out["loopgain_10k_db"] == pytest.approx(20.0, abs=0.1)
    assert out["loopgain_test_10k_db"] == pytest.approx(0.0, abs=0.1)
    assert "gain_margin_db" not in out  # two poles never reach -180 deg


def test_cmd_loop_missing_test_mode(tmp_path):
    f = [10, 100, 1000]
    d = write(tmp_path, "loop.dat", [[x, 1000.0 / (1 + x), x, 0.0] for x in f])
    with pytest.raises(m.MeasureError):
        m.cmd_loop(d)


def test_window_margin_worst_in_both_orders():
    trips = {"a": (0.4, 1.0), "b": (0.2, 0.5)}
    assert m.window_margin({"a": 0.9, "b": 0.3}, trips) == pytest.approx(0.1)
    assert m.window_margin({"a": 0.6, "b": 0.45}, trips) == pytest.approx(0.05)
    # outside the window is negative, and low and high edges are not swapped
    assert m.window_margin({"a": 0.3, "b": 0.3}, trips) == pytest.approx(-0.1)
    assert m.window_margin({"a": 0.7, "b": 0.25}, {"a": (0.4, 1.0), "b": (0.2, 0.5)}) == pytest.approx(0.05)
    with pytest.raises(m.MeasureError):
        m.window_margin({"a": 0.5}, {"a": (0.4, None)})
    with pytest.raises(m.MeasureError):
        m.window_margin({"a": 0.5}, {})


def test_read_wrdata_garbled(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text("1 2\n3 x\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(p), 1)
    p.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(p), 1)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "none.dat"), 1)
    p.write_text("1 nan\n2 3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(p), 1)


def test_main_fails_on_missing_file(tmp_path):
    assert m.main(["tc", "--dir", str(tmp_path)]) == 1


def test_window_cmd(tmp_path):
    (tmp_path / "window.txt").write_text(
        "vref 1.0\nvref_lo 0.85\nvref_hi 1.2\nva 0.7\nva_lo 0.4\nva_hi 1.0\nvg 0.5\nvg_lo 0.25\nvg_hi 0.95\n")
    out = run_cmd(m.cmd_window, str(tmp_path))
    assert out["margin_mv"] == pytest.approx(150.0)
    (tmp_path / "window.txt").write_text("vref 1.0\n")
    with pytest.raises(m.MeasureError):
        m.cmd_window(str(tmp_path))
