import numpy as np
import pytest

from subpix.files import MeasureError
from subpix.post import RING_LEAKAGES, Run, ring as ring_figures
from subpix.ring import ring
from waveforms import write_keys, write_wrdata

T_INJ = 20e-6
TIME = np.arange(0, 3.03e-3, 1e-6)


def csa(rate, amplitude=0.03, period=0.75e-3, level=0.6):
    """A pulse at T_INJ that rings with the given exponential rate (negative decays)."""
    t = np.clip(TIME - T_INJ, 0, None)
    ringing = amplitude * np.exp(rate * t) * np.sin(2 * np.pi * t / period)
    return level + np.where(TIME >= T_INJ, ringing, 0.0)


def test_decaying_ring_is_below_one():
    early, late, growth = ring(TIME, csa(-3e3), T_INJ)
    assert 0 < late < early and growth < 0.01


def test_growing_ring_is_above_one():
    early, late, growth = ring(TIME, csa(+800), T_INJ)
    assert growth > 1.5 and late > early


def test_short_record_fails():
    short = TIME < 2.5e-3
    with pytest.raises(MeasureError, match="before"):
        ring(TIME[short], csa(-3e3)[short], T_INJ)


def test_still_output_fails():
    with pytest.raises(MeasureError, match="does not move"):
        ring(TIME, np.full(TIME.size, 0.6), T_INJ)


def test_post_reads_every_leakage(tmp_path):
    write_keys(tmp_path / "ring.txt", t_inj=T_INJ)
    for k, leak in enumerate(RING_LEAKAGES):
        write_wrdata(tmp_path / f"ring_{leak}.dat", ["time", "v(xch.csa_out)"], TIME, csa(-3e3 + 1500 * k))
    figures = ring_figures(Run(tmp_path))
    assert figures["growth_100pa"] < 0.01 and figures["growth_2na"] > 1
    assert set(figures) == {f"{name}_{label}" for name in ("early_mv", "late_mv", "growth")
                            for label in ("100pa", "300pa", "500pa", "1na", "2na")}


def test_post_missing_leakage_fails(tmp_path):
    write_keys(tmp_path / "ring.txt", t_inj=T_INJ)
    write_wrdata(tmp_path / "ring_100p.dat", ["time", "v(xch.csa_out)"], TIME, csa(-3e3))
    with pytest.raises(MeasureError):
        ring_figures(Run(tmp_path))
