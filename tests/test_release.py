"""tools/release.py: release and turn-over fractions from a sweep with a known answer."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import release  # noqa: E402
from measure import MeasureError  # noqa: E402


def sweep(release_at=0.7, turn_at=0.4, nom=1.0, n=1201):
    """VREF from 0 to 1.2 x nom; the injection falls linearly to zero at release_at; the core's
    own error is zero under turn_at, then a hump that falls through zero at nom."""
    vref = [1.2 * nom * i / (n - 1) for i in range(n)]
    imx = [max(0.0, 700e-9 * (1 - v / (release_at * nom))) for v in vref]
    dcore = [0.0 if v < turn_at * nom else 0.05 * (v / nom - turn_at) * (1 - v / nom) / (1 - turn_at)
             for v in vref]
    drive = [d + 0.1 * i / 700e-9 for d, i in zip(dcore, imx)]
    return vref, drive, dcore, imx


def test_known_fractions():
    r = release.analyse(*sweep(0.7, 0.4))
    assert r["release_frac"] == pytest.approx(0.693, abs=0.003)   # 1% of the peak: 0.99 x 0.7
    assert r["vref_nom"] == pytest.approx(1.0, abs=1e-3)
    # the turn-over is where the hump passes +1 mV: just above 0.4
    assert 0.4 < r["turnover_frac"] < 0.45


def test_fractions_scale_with_working_point_and_do_not_swap():
    a = release.analyse(*sweep(0.8, 0.25, nom=2.0))
    assert a["release_frac"] == pytest.approx(0.8, abs=0.01)
    assert a["vref_nom"] == pytest.approx(2.0, abs=2e-3)
    b = release.analyse(*sweep(0.25 + 0.05, 0.6))
    assert b["release_frac"] < b["turnover_frac"]


def test_no_working_point_fails():
    vref, drive, dcore, imx = sweep()
    with pytest.raises(MeasureError):
        release.analyse(vref, drive, [0.0] * len(dcore), imx)


def test_no_injection_fails():
    vref, drive, dcore, imx = sweep()
    with pytest.raises(MeasureError):
        release.analyse(vref, drive, dcore, [0.0] * len(imx))


def test_missing_and_garbled_tables_fail(tmp_path):
    assert release.main(["--dir", str(tmp_path)]) == 1
    for tag, _ in release.TEMPS:
        (tmp_path / f"release_{tag}.dat").write_text("1.8 0.1 1.8 x\n")
    assert release.main(["--dir", str(tmp_path)]) == 1


def test_leakage_wander_passes_and_a_real_fall_fails():
    vref, drive, dcore, imx = sweep()
    wander = list(vref)
    wander[2] = wander[1] - 3e-12        # picovolts of leakage wander with the core off
    assert release.analyse(wander, drive, dcore, imx)["vref_nom"] == pytest.approx(1.0, abs=1e-3)
    fall = list(vref)
    fall[600] = fall[599] - 0.01         # a 10 mV fall is not noise
    with pytest.raises(MeasureError):
        release.analyse(fall, drive, dcore, imx)
