"""Bench post scripts on decks with known answers."""

import os
import subprocess
import sys

import pytest


def post(bench, folder):
    result = subprocess.run([sys.executable, "-m", "teadub.post", bench],
                            capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_doubler_known(simulate):
    print("checks: doubler figures from known waveforms")
    code, figures, error = post("doubler", simulate("doubler_known.spice"))
    print(figures)
    assert code == 0, error
    assert figures["efficiency"] == pytest.approx(77.333, abs=0.05)
    assert figures["iin"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ratio"] == pytest.approx(0.58 / 0.3, rel=1e-3)
    assert figures["frequency"] == pytest.approx(1e4, rel=1e-3)
    assert figures["vhigh"] == pytest.approx(0.58, abs=1e-4)
    assert figures["plate_low"] == pytest.approx(-0.11, abs=1e-3)


def test_doubler_vin_off_target_fails(simulate):
    print("checks: VIN 3 mV from its target fails the run")
    code, figures, error = post("doubler", simulate("doubler_known.spice", vinlevel=0.303))
    print(error.strip())
    assert code != 0 and "target" in error


def test_doubler_swapped_input_sign_fails(simulate):
    print("checks: a reversed input current fails the run")
    code, figures, error = post("doubler", simulate("doubler_known.spice", iin="-5n"))
    print(error.strip())
    assert code != 0 and "sign" in error


def test_startup_known(simulate):
    print("checks: start-up figures from an RC charge with tau 1 ms and PG at 0.42 V")
    code, figures, error = post("startup", simulate("startup_known.spice"))
    print(figures)
    assert code == 0, error
    assert figures["t90"] == pytest.approx(2.3026, rel=0.01)
    assert figures["pg_rise"] == pytest.approx(0.42, abs=2e-3)
    assert figures["pg_false"] == 0
    assert figures["top_swing"] == pytest.approx(1.0, abs=0.01)


def test_startup_unsettled_fails(simulate):
    print("checks: a run stopped before VHIGH settles fails")
    folder = simulate("startup_known.spice")
    deck = folder / "startup_known.spice"
    deck.write_text(deck.read_text().replace("tran 1u 15m", "tran 1u 4m"))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, check=True)
    code, figures, error = post("startup", folder)
    print(error.strip())
    assert code != 0 and "settled" in error


def test_pgood_missing_raw_fails(tmp_path):
    print("checks: a pgood run with no raw file fails")
    code, figures, error = post("pgood", tmp_path)
    assert code != 0 and "missing" in error
