# Sequencer study: candidate reading, wiring rule, decks and charge by share

import subprocess
import sys

import numpy as np
import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import sequencer_study as study  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1"
PFET = "sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1"
NOTES = ("* study crossing: SPIKE\n* study output: P\n* study comparator: C\n* study static: S\n")


def candidate_text(devices, notes=NOTES, ports=" ".join(study.PORTS)):
    return f"* test candidate\n{notes}.subckt pdm_core {ports}\n" + "\n".join(devices) + "\n.ends\n"


def write(tmp_path, text, name="one.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


BASIC = [f"XP SPIKE A VDD VDD {PFET}", f"XN SPIKE A VSS VSS {NFET}", f"XC B A VDD VDD {PFET}",
         f"XS C B VDD VDD {PFET}", f"XM1 C D m VSS {NFET}", f"XM2 m D VSS VSS {NFET}"]


def test_candidate_devices_and_notes(tmp_path):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC)))
    print(f"read {sorted(found['devices'])}")
    assert sorted(found["devices"]) == ["C", "M1", "M2", "N", "P", "S"]
    assert found["notes"]["crossing"] == ["SPIKE"]
    assert study.share_of(found, "P") == "output"
    assert study.share_of(found, "M1") == "sequencer"


@pytest.mark.parametrize("text, message", [
    (candidate_text(BASIC, notes="* study output: P\n* study comparator: C\n* study static: S\n"), "crossing"),
    (candidate_text(BASIC, ports="VDD VSS IN"), "expected .subckt"),
    (candidate_text(BASIC + ["R1 A B 1k"]), "not a kit device"),
    (candidate_text(BASIC + ["XQ A B C D nomodel W=1"]), "names no kit model"),
    (candidate_text(BASIC, notes=NOTES.replace("static: S", "static: Z")), "not devices"),
    ("* test\n.subckt pdm_core " + " ".join(study.PORTS) + "\n", "no complete"),
])
def test_bad_candidate_fails(tmp_path, text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_candidate(write(tmp_path, text))


def test_missing_candidate_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no candidate"):
        study.read_candidate(tmp_path / "none.spice")


def test_wiring_estimate_by_class_and_chain(tmp_path):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC)))
    wiring = study.estimate_wiring(found, {"local": 1.0, "crossing": 2.0})
    print(f"estimate {wiring}")

    # SPIKE crosses strips with 2 terminals, A is a gate of 3 devices, m sits inside a chain
    assert wiring["SPIKE"] == pytest.approx(4.0)
    assert wiring["A"] == pytest.approx(3.0)
    assert wiring["m"] == pytest.approx(study.CHAIN_WIRING)
    assert "VDD" not in wiring and "VSS" not in wiring


def test_wiring_fit_recovers_known_rates():
    reference = study.read_candidate(study.REFERENCE)
    count, _ = study.terminals(reference)
    crossing = set(reference["notes"]["crossing"])
    measured = {net: number * (1.5 if net in crossing else 0.8) for net, number in count.items()
                if net not in study.SUPPLIES}
    coefficients = study.fit_wiring(reference, measured)
    assert coefficients["local"] == pytest.approx(0.8)
    assert coefficients["crossing"] == pytest.approx(1.5)


def test_wiring_fit_with_too_few_nets_fails():
    reference = study.read_candidate(study.REFERENCE)
    with pytest.raises(study.StudyError, match="to fit the wiring rule"):
        study.fit_wiring(reference, {"QB": 10.0})


def test_netcap_table_with_a_garbled_value_fails(tmp_path):
    path = write(tmp_path, "   * - QB\n     - signal\n     - 1.2x\n     - 3.0\n", "table.rst")
    with pytest.raises(study.StudyError, match="not a number"):
        study.read_netcap_table(path)


def test_empty_netcap_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no table rows"):
        study.read_netcap_table(write(tmp_path, "nothing here\n", "table.rst"))


def test_split_core_puts_each_share_on_its_source(tmp_path):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC)))
    text = study.core_text(found, {"A": 1.0}, split="share")
    print(text)
    assert "XP SPIKE A vdd_output VDD" in text
    assert "XC B A vdd_comparator VDD" in text
    assert "XS C B vdd_static VDD" in text
    assert all(f"Vshare_{share} VDD vdd_{share} 0" in text for share in study.SHARES)
    assert "Cwire_A A VSS 1.000f" in text


def test_deck_takes_the_corner():
    text = study.deck("fs.sp", "/tmp/pixel.spice", "slow")
    assert ".param vdd=2.97" in text and ".temp 70" in text
    assert "/tmp/pixel.spice" in text and "corners/ss.spice" in text


def test_deck_of_a_bench_without_its_lines_fails(tmp_path, monkeypatch):
    (tmp_path / "bare.sp").write_text("* bare bench\n.end\n")
    monkeypatch.setattr(study, "BENCHES", tmp_path)
    with pytest.raises(study.StudyError, match="expected one"):
        study.deck("bare.sp", "/tmp/pixel.spice", "tt")


def pulses(period=400e-9, high=100e-9):
    time = np.arange(0, 17e-6, 0.5e-9)
    spike = np.where((time % period) < high, 3.3, 0.0)
    return time, spike


def test_charge_by_share_of_known_currents():
    # 1 uA steady gives 400 fC a period, and 1 pC spikes at each rise add 1000 fC
    time, spike = pulses()
    rises = (np.arange(time.size) % 800) == 1
    steady = np.full_like(time, 1e-6)
    spiky = np.where(rises, 1e-12 / 0.5e-9, 0.0)
    counts, charge = study.charge_by_share(time, spike, {"static": steady, "output": spiky}, 3.3)
    assert counts == pytest.approx(250, rel=1e-3)
    assert charge["static"] == pytest.approx(400, rel=1e-3)
    assert charge["output"] == pytest.approx(1000, rel=0.05)


def test_charge_by_share_with_too_few_edges_fails():
    time, spike = pulses(period=3e-6)
    with pytest.raises(study.StudyError, match="SPIKE edges"):
        study.charge_by_share(time, spike, {"static": np.zeros_like(time)}, 3.3)


def test_missing_figure_fails():
    with pytest.raises(study.StudyError, match="no supply_ua"):
        study.figures("fs_count_untrimmed = 250\n", ["fs_count_untrimmed", "supply_ua"], "log")


def test_device_split_gives_each_vdd_device_its_source(tmp_path):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC)))
    text = study.core_text(found, {}, split="device")
    assert "XP SPIKE A vdd_p VDD" in text and "XS C B vdd_s VDD" in text
    assert {line for line in text.splitlines() if line.startswith("Vdev_")} == {
        "Vdev_p VDD vdd_p 0", "Vdev_c VDD vdd_c 0", "Vdev_s VDD vdd_s 0"}
    assert study.vdd_devices(found) == ["P", "C", "S"]


def test_unknown_split_fails(tmp_path):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC)))
    with pytest.raises(study.StudyError, match="unknown split"):
        study.core_text(found, {}, split=True)


@pytest.mark.parametrize("charge", [{"P": 30.0, "S": 10.0}, {"S": 10.0, "P": 30.0}])
def test_device_table_puts_the_largest_first(tmp_path, charge):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC)))
    text = study.device_table(found, "fast", 250, charge)
    assert text.index("* - P") < text.index("* - S")
    # 40 fC a count at 250 counts in 100 us is 0.1 uA
    assert "(250 counts, 0.100 uA)" in text
    assert "- output" in text and "- static" in text and "- 75.0" in text


def test_device_table_without_charges_fails(tmp_path):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC)))
    with pytest.raises(study.StudyError, match="no device charges"):
        study.device_table(found, "fast", 250, {})


def test_garbled_device_currents_fail(tmp_path, monkeypatch):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC)))

    def fake_ngspice(folder, text):
        (folder / "devices.txt").write_text("0 0 0 1\n1e-9 0 1e-9 1\n")
        return ""

    monkeypatch.setattr(study, "run_ngspice", fake_ngspice)
    with pytest.raises(study.StudyError, match="columns"):
        study.run_devices(found, "fast", {}, tmp_path / "devices")


SWITCHED = NOTES + "* study switched: SPIKE A\n"


def test_fixed_wiring_sets_only_the_switched_nets(tmp_path):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC, notes=SWITCHED)))
    wiring = study.fixed_wiring(found, {"local": 1.0, "crossing": 2.0}, 0.5)
    print(f"fixed {wiring}")
    assert wiring["SPIKE"] == pytest.approx(0.5) and wiring["A"] == pytest.approx(0.5)
    # B keeps its estimate of two local terminals
    assert wiring["B"] == pytest.approx(2.0)


@pytest.mark.parametrize("notes, value, message", [
    (NOTES, 3.0, "no 'study switched:' line"),
    (NOTES + "* study switched: SPIKE Z\n", 3.0, "not nets of the core"),
    (SWITCHED, -0.01, "0 or more"),
    (SWITCHED, float("nan"), "0 or more"),
    (SWITCHED, "3", "0 or more"),
])
def test_bad_fixed_wiring_fails(tmp_path, notes, value, message):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC, notes=notes)))
    with pytest.raises(study.StudyError, match=message):
        study.fixed_wiring(found, {"local": 1.0, "crossing": 2.0}, value)


@pytest.mark.parametrize("text, values", [("0,3", [0.0, 3.0]), ("0", [0.0]), ("2.5,0", [2.5, 0.0])])
def test_wiring_values_read(text, values):
    assert study.wiring_values(text) == values


@pytest.mark.parametrize("text", ["0,x", "", "3,-0.1", "inf"])
def test_garbled_wiring_values_fail(text):
    with pytest.raises(study.StudyError):
        study.wiring_values(text)


def test_supply_limit_from_the_locked_limits():
    assert study.supply_limit_ua() == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    "[[spec]]\nname = 'supply_current'\nmax = 1.0\nunit = 'nA'\n",
    "[[spec]]\nname = 'other'\nmax = 1.0\nunit = 'uA'\n",
    "[[spec]]\nname = 'supply_current'\nmax = 'one'\nunit = 'uA'\n",
    "[[spec\nname = ",
])
def test_bad_supply_limit_fails(tmp_path, text):
    path = write(tmp_path, text, "limits.toml")
    with pytest.raises(study.StudyError):
        study.supply_limit_ua(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.supply_limit_ua(tmp_path / "none.toml")


def test_fixed_table_against_a_hand_calculation(tmp_path):
    found = study.read_candidate(write(tmp_path, candidate_text(BASIC, notes=SWITCHED)))
    shares = {f"charge_{share}_fc": value for share, value in zip(study.SHARES, (100.0, 80.0, 20.0, 200.0))}
    text = study.fixed_table([found], [3.0], ["fast"], {("one", "fast", 3.0): {"share_counts": 200.0, **shares}})
    print(text)
    # 400 fC a count at 200 counts in 100 us is 0.800 uA, and 1 uA allows 500 fC a count at 200 counts
    rows = [line.strip() for line in text.splitlines()[-8:]]
    assert rows == ["* - one", "- 2", "- 3", "- fast", "- 200", "- 400", "- 500", "- 0.800"]


@pytest.mark.parametrize("patch", sorted((ROOT / "benches/sequencers").glob("*.patch")), ids=lambda path: path.name)
def test_drawn_attempt_patch_applies(patch):
    # The header says what the patch is before its first diff
    header = " ".join(patch.read_text().split("diff --git")[0].split())
    assert header.startswith("Drawn attempt") and "This is not a fault." in header
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0


EXTRACTED = """* pdm_core, extracted by Magic
.subckt pdm_core VDD VSS IN VB1 VBR VB3 FRST SPIKE
X0 VDD VB3 cmp VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2
X1 out VB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
X2 VDD VBR th VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
X3 so1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X4 SPIKE qb so1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X5 VDD en d1b VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X6 d1b en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Cw0 SPIKE VSS 1e-15
.ends
"""


def test_extracted_devices_go_to_their_shares():
    body, counts = study.extracted_shares(EXTRACTED)
    print(body)
    assert counts == {"static": 2, "output": 1, "comparator": 1, "sequencer": 1}
    assert "X0 vdd_comparator VB3 cmp VDD" in body and "X3 so1 d1 vdd_output VDD" in body
    assert "X5 vdd_sequencer en d1b VDD" in body and "X6 d1b en VSS VSS" in body
    assert body.count("Vshare_") == len(study.SHARES) and "Cw0 SPIKE VSS 1e-15" in body


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace(".subckt pdm_core", ".subckt other"), "no single"),
    (EXTRACTED.replace(".ends\n", ""), "no .ends"),
    (EXTRACTED.replace("VB1 VDD VDD", "q VDD VDD").replace("VDD VBR th", "VDD q th"), "no static"),
    ("* empty\n.subckt pdm_core VDD VSS\nCw0 a VSS 1e-15\n.ends\n", "no 5 V transistors"),
])
def test_bad_extracted_core_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.extracted_shares(text)


@pytest.mark.parametrize("pairs", [["committed"], ["=/tmp/x.spice"], ["a b=/tmp/x.spice"], ["core="]])
def test_garbled_extracted_names_fail(pairs):
    with pytest.raises(study.StudyError, match="NAME=NETLIST"):
        study.named_netlists(pairs)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no extracted netlist"):
        study.extracted_study([("core", str(tmp_path / "none.spice"))], ["tt"], tmp_path, 1)


def test_extracted_table_against_a_hand_calculation():
    result = {"share_counts": 250.0, "charge_static_fc": 100.0, "charge_output_fc": 80.0,
              "charge_comparator_fc": 20.0, "charge_sequencer_fc": 200.0}
    text = study.extracted_table(["core"], ["fast"], {("core", "fast"): result})
    # 400 fC a count at 250 counts in 100 us is 1.000 uA
    assert [line.strip() for line in text.splitlines()[-8:]] == [
        "* - core", "- fast", "- 250", "- 100.0", "- 80.0", "- 20.0", "- 200.0", "- 1.000"]
