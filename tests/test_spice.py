import math
import re
from pathlib import Path

import pytest

from swante import spice

RC = ["rr in out 1k", "cc out 0 1p", "vin in 0 pwl(0 0 1n 0 1.01n 1.2)"]
DELAY = ["tran 10p 10n",
         "meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1",
         'echo "R delay $&delay"']


def typical():
    return next(c for c in spice.corners() if c.name == "typ_1p20V_25C")


# PARSE

def test_parse_good():
    text = "Circuit: * rc\nR delay 6.93e-10\nRef 3\nR slew 1.5E-10\n"
    assert spice.parse(text, ["delay", "slew"]) == {"delay": 6.93e-10, "slew": 1.5e-10}


@pytest.mark.parametrize("text, match", [
    ("R delay 1e-10\n", "missing"),
    ("R delay 1e-10\nR slew\n", "cannot read"),
    ("R delay 1e-10\nR slew 1e-10 s\n", "cannot read"),
    ("R delay 1e-10\nR slew nan\n", "slew is nan"),
    ("R delay 1e-10\nR slew inf\n", "slew is inf"),
    ("R delay 1e-10\nR slew abc\n", "not a number"),
    ("R delay 1e-10\nR slew 1e-10\nR delay 2e-10\n", "printed twice"),
    ("R delay 1e-10\nR slew 1e-10\nR skew 1e-12\n", "unexpected measurement skew"),
])
def test_parse_rejects(text, match):
    with pytest.raises(spice.SimulationError, match=match):
        spice.parse(text, ["delay", "slew"])


# CORNERS AND KIT

def test_corners():
    found = {c.name: c for c in spice.corners()}
    assert found["typ_1p20V_25C"] == spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    assert found["slow_1p08V_125C"] == spice.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


def test_corners_none(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        spice.corners(path)


def test_kit_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.kit()


def test_kit_empty(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="no ngspice models"):
        spice.kit()


def test_spiceinit():
    text = spice.spiceinit(spice.kit())
    assert "$PDK" not in text
    paths = re.findall(r"^osdi\s+'([^']+)'", text, re.MULTILINE)
    assert any(p.endswith("psp103.osdi") for p in paths)
    for path in paths:
        assert Path(path).is_absolute() and Path(path).is_file(), path
    assert text.rstrip().endswith("set num_threads=1")


# RUN

def test_run_measure_not_found(tmp_path):
    control = ["tran 10p 10n",
               "meas tran never trig v(in) val=0.6 rise=1 targ v(out) val=2 rise=1",
               'echo "R never $&never"']
    part = spice.Part("never", typical(), netlists=[], circuit=RC, control=control,
                      expected=["never"])
    with pytest.raises(spice.SimulationError, match="never"):
        spice.run(part, tmp_path / "run", spice.kit())


def test_run_failed_measure_in_log(tmp_path):
    control = [*DELAY, "meas tran never trig v(in) val=0.6 rise=1 targ v(out) val=2 rise=1"]
    part = spice.Part("rc", typical(), netlists=[], circuit=RC, control=control,
                      expected=["delay"])
    with pytest.raises(spice.SimulationError, match="out of interval"):
        spice.run(part, tmp_path / "run", spice.kit())


def test_run_rc_delay(tmp_path):
    part = spice.Part("rc", typical(), netlists=[], circuit=RC, control=DELAY,
                      expected=["delay"])
    values = spice.run(part, tmp_path / "run", spice.kit())
    assert values["delay"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.02)
    assert (tmp_path / "run" / "deck.log").is_file()


def test_run_key_never_printed(tmp_path):
    part = spice.Part("rc", typical(), netlists=[], circuit=RC, control=DELAY,
                      expected=["delay", "slew"])
    with pytest.raises(spice.SimulationError, match="missing, first slew"):
        spice.run(part, tmp_path / "run", spice.kit())


def test_run_parts_same_name(tmp_path):
    parts = [spice.Part("rc", typical(), [], RC, DELAY, ["delay"]) for _ in range(2)]
    with pytest.raises(ValueError, match="unique"):
        spice.run_parts(parts, tmp_path)
