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
    assert figures["nw"] == pytest.approx(0.20, abs=1e-4)
    assert figures["nw_span"] == pytest.approx(0.04, abs=1e-4)
    assert figures["ripple"] == pytest.approx(0.012, abs=2e-4)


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
    assert figures["nw_early"] == pytest.approx(0.012, abs=1e-4)
    assert figures["nw_final"] == pytest.approx(0.25, abs=1e-4)
    assert figures["ratio_final"] == pytest.approx(2.0, abs=1e-3)
    assert figures["nw_reference"] == pytest.approx(0.20, abs=1e-4)
    assert figures["nw_match"] == pytest.approx(0.05, abs=1e-4)
    assert figures["vhigh_regulated"] == pytest.approx(0.5996, abs=1e-3)


def test_startup_regulated_below_settled(simulate):
    print("checks: t90 runs to 90% of the reference hold's VHIGH (0.45 V), not the run's own end")
    code, figures, error = post("startup", simulate("startup_known.spice", refgain=-0.25))
    print(figures)
    assert code == 0, error
    assert figures["vhigh_regulated"] == pytest.approx(0.4497, abs=1e-3)
    assert figures["t90"] == pytest.approx(1.1239, rel=0.01)
    assert figures["vhigh_final"] == pytest.approx(0.60, abs=1e-3)
    assert figures["nw_early"] == pytest.approx(0.012, abs=1e-4)


def test_startup_regulated_never_reached(simulate):
    print("checks: a run settled under 90% of the reference hold's VHIGH (0.72 V) has an infinite t90")
    code, figures, error = post("startup", simulate("startup_known.spice", refgain=0.2))
    print(figures)
    assert code == 0, error
    assert figures["t90"] == float("inf")
    assert figures["vhigh_regulated"] == pytest.approx(0.7195, abs=1e-3)
    assert figures["ratio_final"] == pytest.approx(2.0, abs=1e-3)
    assert figures["nw_early"] == pytest.approx(0.012, abs=1e-4)
    assert figures["top_swing"] == pytest.approx(1.0, abs=0.01)


def test_startup_reference_vin_off_target_fails(simulate):
    print("checks: a reference hold with VIN 3 mV from its target fails the run")
    code, figures, error = post("startup", simulate("startup_known.spice", refvin=0.003))
    print(error.strip())
    assert code != 0 and "reference hold" in error


def test_startup_reference_above(simulate):
    print("checks: a reference NW above the settled one gives the same match")
    code, figures, error = post("startup", simulate("startup_known.spice", refshift=0.05))
    print(figures)
    assert code == 0, error
    assert figures["nw_reference"] == pytest.approx(0.30, abs=1e-4)
    assert figures["nw_match"] == pytest.approx(0.05, abs=1e-4)


def test_startup_missing_reference_fails(simulate):
    print("checks: a start-up run without its reference raw file fails")
    folder = simulate("startup_known.spice")
    (folder / "reference.raw").unlink()
    code, figures, error = post("startup", folder)
    print(error.strip())
    assert code != 0 and "reference.raw" in error


def test_startup_reference_without_hold_fails(simulate):
    print("checks: a reference run that never holds fails")
    folder = rerun(simulate("startup_known.spice"), "startup_known.spice",
                   "pwl(0 0 5m 0 5.001m 1)", "pwl(0 0 15m 0)")
    code, figures, error = post("startup", folder)
    print(error.strip())
    assert code != 0 and "never reached its hold" in error


def test_startup_unsettled_fails(simulate):
    print("checks: a run stopped before VHIGH settles fails")
    folder = simulate("startup_known.spice")
    deck = folder / "startup_known.spice"
    deck.write_text(deck.read_text().replace("tran 1u 15m", "tran 1u 4m", 1))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, check=True)
    code, figures, error = post("startup", folder)
    print(error.strip())
    assert code != 0 and "has not settled" in error


def rerun(folder, deck, old, new):
    path = folder / deck
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, check=True)
    return folder


@pytest.mark.parametrize("bench", ["doubler", "startup", "step"])
def test_missing_nw_fails(simulate, bench):
    print(f"checks: a {bench} run without NW fails")
    folder = rerun(simulate(f"{bench}_known.spice"), f"{bench}_known.spice", " v(xdut.nw)", "")
    code, figures, error = post(bench, folder)
    print(error.strip())
    assert code != 0 and "xdut.nw" in error


def test_step_known(simulate):
    print("checks: step figures with 3 overshoots stepping to heavy and none back")
    code, figures, error = post("step", simulate("step_known.spice"))
    print(figures)
    assert code == 0, error
    assert figures["trough"] == pytest.approx(0.52288, abs=2e-4)
    assert figures["overshoots"] == 3
    assert figures["overshoots_to_heavy"] == 3
    assert figures["overshoots_to_light"] == 0
    assert figures["ratio_min"] == pytest.approx(0.5602 / 0.34, abs=2e-3)
    assert figures["vin_light_before"] == pytest.approx(0.34, abs=1e-4)
    assert figures["vin_heavy"] == pytest.approx(0.30, abs=1e-4)
    assert figures["vin_light_after"] == pytest.approx(0.34, abs=1e-4)
    assert figures["vhigh_heavy"] == pytest.approx(0.56, abs=5e-4)
    assert figures["vhigh_light"] == pytest.approx(0.64, abs=5e-4)
    assert figures["speedup_delay"] == pytest.approx(0.2813, rel=0.01)
    assert figures["settle_periods"] == 17
    assert figures["settle_light_periods"] == 15


def test_step_worst_in_either_order(simulate):
    print("checks: with the ringing on the step back, overshoots is still 3, and both settlings swap")
    code, figures, error = post("step", simulate("step_known.spice", ringheavy=0, ringlight=1))
    print(figures)
    assert code == 0, error
    assert figures["overshoots"] == 3
    assert figures["overshoots_to_heavy"] == 0
    assert figures["overshoots_to_light"] == 3
    assert figures["settle_periods"] == 15
    assert figures["settle_light_periods"] == 17
    assert figures["trough"] == pytest.approx(0.56, abs=1e-4)


def test_step_ripple_does_not_count(simulate):
    print("checks: 25 mV of ripple adds no overshoot")
    code, figures, error = post("step", simulate("step_known.spice", ringheavy=0, ripple=0.025))
    print(figures)
    assert code == 0, error
    assert figures["overshoots"] == 0
    assert figures["trough"] == pytest.approx(0.56 - 0.0125, abs=1e-3)


def test_step_nw_already_low(simulate):
    print("checks: NW already under 0.35 V at the step gives a speed-up delay of 0")
    code, figures, error = post("step", simulate("step_known.spice", nwtop=0.30))
    print(figures)
    assert code == 0, error
    assert figures["speedup_delay"] == 0


def test_step_nw_never_falls_fails(simulate):
    print("checks: NW that stays above 0.35 V through the heavy load fails")
    code, figures, error = post("step", simulate("step_known.spice", nwfloor=0.40))
    print(error.strip())
    assert code != 0 and "NW stays above" in error


def test_step_swapped_direction_fails(simulate):
    print("checks: a load that steps light, heavy, light, heavy fails")
    code, figures, error = post("step", simulate("step_known.spice", flip=1))
    print(error.strip())
    assert code != 0 and "heavy, light, heavy, light" in error


def test_step_vin_off_target_fails(simulate):
    print("checks: VIN 3 mV from its target at the held photocurrent fails")
    code, figures, error = post("step", simulate("step_known.spice", vinlevel=0.303))
    print(error.strip())
    assert code != 0 and "target" in error


def test_step_unsettled_fails(simulate):
    print("checks: a run that ends while VHIGH still rings fails")
    folder = rerun(simulate("step_known.spice", ringlight=1), "step_known.spice",
                   "tran 1u 14m", "tran 1u 11.5m")
    code, figures, error = post("step", folder)
    print(error.strip())
    assert code != 0 and "not settled" in error


def test_step_missing_vector_fails(simulate):
    print("checks: a step run without the load control fails")
    folder = rerun(simulate("step_known.spice"), "step_known.spice", " v(heavy)\n", "\n")
    code, figures, error = post("step", folder)
    print(error.strip())
    assert code != 0 and "v(heavy)" in error


@pytest.mark.parametrize("bench, raw", [("step", "step.raw"), ("startup", "reference.raw")])
def test_garbled_raw_fails(simulate, bench, raw):
    print(f"checks: a truncated {raw} fails the {bench} post")
    folder = simulate(f"{bench}_known.spice")
    path = folder / raw
    path.write_bytes(path.read_bytes()[:-1000])
    code, figures, error = post(bench, folder)
    print(error.strip())
    assert code != 0 and "bytes of data" in error


def test_step_missing_raw_fails(tmp_path):
    print("checks: a step run with no raw file fails")
    code, figures, error = post("step", tmp_path)
    assert code != 0 and "missing" in error


def test_pgood_missing_raw_fails(tmp_path):
    print("checks: a pgood run with no raw file fails")
    code, figures, error = post("pgood", tmp_path)
    assert code != 0 and "missing" in error
