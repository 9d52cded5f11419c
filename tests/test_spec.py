# Specification loader

import copy
import subprocess
import sys

import pytest
import yaml

from spice import ROOT

sys.path.insert(0, str(ROOT))
from atris.spec import DEFAULT_SPEC, SpecError, load_spec  # noqa: E402

CASES = ROOT / "tests" / "cases" / "specs"
DELETE = object()
DEFAULT = yaml.safe_load(DEFAULT_SPEC.read_text())


def variant(folder, changes):
    """The default specification with each dotted key set to a new value, or removed for DELETE."""
    values = copy.deepcopy(DEFAULT)
    for dotted, value in changes.items():
        *groups, key = dotted.split(".")
        group = values
        for name in groups:
            group = group[name]
        if value is DELETE:
            del group[key]
        else:
            group[key] = value
    path = folder / "spec.yaml"
    path.write_text(yaml.safe_dump(values, sort_keys=False))
    print(f"wrote {path} with {changes if changes else 'no changes'}")
    return path


def refused(path, words):
    """Load a specification that must fail, and check that the message carries each of `words`."""
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    message = str(caught.value)
    print(f"refused: {message}")
    for word in words:
        assert word in message
    return message


def test_default_loads_in_si_units():
    spec = load_spec(DEFAULT_SPEC)
    print(f"loaded {DEFAULT_SPEC}")
    assert spec["kit"] == "sky130A"
    assert spec["full_scale_current"] == pytest.approx(1e-8, rel=1e-12)
    assert spec["frame_time"] == pytest.approx(100e-6, rel=1e-12)
    assert spec["full_scale_code"] == 255 and isinstance(spec["full_scale_code"], int)
    assert spec["supply"] == pytest.approx(3.3, rel=1e-12)
    assert spec["supply_current_max"] == pytest.approx(1e-6, rel=1e-12)
    assert spec["mismatch_sigma_max"] == pytest.approx(0.03, rel=1e-12)
    assert spec["mismatch_sigma_target"] == pytest.approx(0.024, rel=1e-12)
    assert spec["trim"] == {"codes": 64, "reach": pytest.approx(0.35, rel=1e-12), "nominal_code": 32,
                            "margin_codes": 4}
    assert spec["full_scale_range"] == {"low": 217, "high": 293}


def test_prefixes_scale_the_base_unit(tmp_path):
    path = variant(tmp_path, {"full_scale_current": "10000 pA", "frame_time": "0.1 ms", "supply": "3300 mV",
                              "supply_current_max": "1000000 fA"})
    spec = load_spec(path)
    assert spec["full_scale_current"] == pytest.approx(1e-8, rel=1e-12)
    assert spec["frame_time"] == pytest.approx(1e-4, rel=1e-12)
    assert spec["supply"] == pytest.approx(3.3, rel=1e-12)
    assert spec["supply_current_max"] == pytest.approx(1e-9, rel=1e-12)


@pytest.mark.parametrize("changes", [
    {"trim.reach": "25 %"},
    {"trim.reach": "35 %"},
    {"trim.nominal_code": 63},
    {"trim.nominal_code": 0},
    {"trim.margin_codes": 0},
    {"full_scale_range.low": 254, "full_scale_range.high": 255},
    {"mismatch_sigma_target": "3 %"},
])
def test_values_at_a_limit_pass(tmp_path, changes):
    load_spec(variant(tmp_path, changes))


@pytest.mark.parametrize("changes, words", [
    ({"trim.reach": "24.9 %"}, ["trim.reach", "24.9 %"]),
    ({"trim.reach": "35.1 %"}, ["trim.reach", "35.1 %"]),
    ({"trim.nominal_code": 64}, ["trim.nominal_code", "64"]),
    ({"trim.codes": 1, "trim.nominal_code": 0}, ["trim.codes"]),
    ({"trim.margin_codes": 64}, ["trim.margin_codes"]),
    ({"full_scale_range.low": 255, "full_scale_range.high": 255}, ["full_scale_range.low"]),
    ({"full_scale_range.low": 293, "full_scale_range.high": 217}, ["full_scale_range.low"]),
    ({"full_scale_code": 294}, ["full_scale_code"]),
    ({"mismatch_sigma_target": "3.1 %"}, ["mismatch_sigma_target"]),
])
def test_values_past_a_limit_fail(tmp_path, changes, words):
    refused(variant(tmp_path, changes), words)


@pytest.mark.parametrize("changes, words", [
    # missing and unknown keys
    ({"frame_time": DELETE}, ["missing key", "frame_time"]),
    ({"trim.reach": DELETE}, ["missing key", "trim.reach"]),
    ({"full_scale_range": DELETE}, ["missing key", "full_scale_range"]),
    ({"pixel_pitch": "10 um"}, ["unknown key", "pixel_pitch"]),
    ({"trim.step": "1 %"}, ["unknown key", "trim.step"]),

    # wrong units
    ({"frame_time": "10 nA"}, ["frame_time", "nA"]),
    ({"full_scale_current": "10 ns"}, ["full_scale_current", "ns"]),
    ({"supply": "3.3 %"}, ["supply", "%"]),
    ({"mismatch_sigma_max": "3 V"}, ["mismatch_sigma_max"]),
    ({"trim.reach": "0.35 V"}, ["trim.reach"]),

    # negative and zero values
    ({"supply_current_max": "-1 uA"}, ["supply_current_max", "-1 uA"]),
    ({"supply": "-3.3 V"}, ["supply"]),
    ({"frame_time": "0 us"}, ["frame_time", "0 us"]),
    ({"full_scale_current": "0 nA"}, ["full_scale_current"]),
    ({"full_scale_code": 0}, ["full_scale_code", "zero"]),
    ({"trim.codes": 0}, ["trim.codes"]),
    ({"trim.margin_codes": -1}, ["trim.margin_codes", "below zero"]),
    ({"full_scale_range.low": -217}, ["full_scale_range.low"]),

    # garbled values
    ({"full_scale_current": "ten nA"}, ["full_scale_current", "ten nA"]),
    ({"full_scale_current": "10 nAmps"}, ["full_scale_current", "nAmps"]),
    ({"full_scale_current": "10 n A"}, ["full_scale_current"]),
    ({"full_scale_current": ["10", "nA"]}, ["full_scale_current"]),
    ({"full_scale_current": 1e-8}, ["full_scale_current", "no unit"]),
    ({"frame_time": "100"}, ["frame_time", "no unit"]),
    ({"supply": True}, ["supply"]),
    ({"trim": 64}, ["trim", "mapping"]),

    # codes that are not integers
    ({"full_scale_code": 255.5}, ["full_scale_code", "whole number"]),
    ({"full_scale_code": "255"}, ["full_scale_code", "whole number"]),
    ({"trim.codes": 64.0}, ["trim.codes", "whole number"]),
    ({"trim.nominal_code": "32 codes"}, ["trim.nominal_code"]),
    ({"full_scale_range.high": True}, ["full_scale_range.high"]),

    # kit
    ({"kit": "nokit"}, ["kit", "nokit", "not on this machine"]),
    ({"kit": "sky130A/libs.tech"}, ["kit", "not a path"]),
    ({"kit": 130}, ["kit"]),
])
def test_bad_values_name_their_key(tmp_path, changes, words):
    refused(variant(tmp_path, changes), words)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    refused(variant(tmp_path, {}), ["kit", "PDK_ROOT"])


def test_garbled_yaml_fails():
    refused(CASES / "garbled.yaml", ["garbled.yaml", "not valid YAML", "line"])


def test_repeated_key_fails(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text(DEFAULT_SPEC.read_text() + "supply: 5 V\n")
    refused(path, ["supply", "twice"])


@pytest.mark.parametrize("text, words", [
    ("", ["empty"]),
    ("- kit: sky130A\n", ["mapping"]),
])
def test_file_that_is_no_mapping_fails(tmp_path, text, words):
    path = tmp_path / "spec.yaml"
    path.write_text(text)
    refused(path, words)


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "absent.yaml", ["absent.yaml", "no such"])


def test_refusal_changes_no_file(tmp_path):
    path = variant(tmp_path, {"frame_time": "10 nA"})
    before = {item.name: (item.read_bytes(), item.stat().st_mtime_ns) for item in tmp_path.iterdir()}
    refused(path, ["frame_time"])
    after = {item.name: (item.read_bytes(), item.stat().st_mtime_ns) for item in tmp_path.iterdir()}
    assert after == before


def command(*arguments):
    print("running python3 -m atris spec", *arguments)
    done = subprocess.run([sys.executable, "-m", "atris", "spec", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done


def test_command_prints_the_default_table():
    done = command()
    assert done.returncode == 0
    assert "full_scale_current" in done.stdout and "sky130A" in done.stdout
    assert "trim.reach" in done.stdout


def test_command_fails_on_a_bad_file():
    done = command(str(CASES / "garbled.yaml"))
    assert done.returncode == 1
    assert done.stdout.startswith("atris spec: ")
    assert "Traceback" not in done.stderr
