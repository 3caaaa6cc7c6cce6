import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import loop, parasitics, snapshot, spice, waveform
from bench.parasitics import EstimateError

ROOT = spice.ROOT
CELL = "INVx4_ASAP7_75t_L"
VDD = 0.7

# five kit INVx4 from the kit's extracted netlist at signoff's tt (0.7 V, 25 C) with a 0.5 ps step,
# and the bound that the estimate must meet against it
EXTRACTED_HZ = 22.79e9
BOUND = 0.01
STAGES = 5
SETTLE = 0.3e-9
STOP = 1.0e-9


def kit(name):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT unset"
    path = Path(root) / name
    assert path.is_file(), f"missing {path}"
    return path


def kit_models(process="TT"):
    return kit(parasitics.KIT_MODELS.format(process=process))


def signoff_files(folder, cells, process="TT", temp=25, vdd=VDD, params=(("res_scale", 1.0), ("cap_scale", 1.0),
                                                                         ("wire_scale", 1.0))):
    """a corner header and a cell netlist as signoff writes them for a command bench"""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("\n".join([f"* {process.lower()}", f".include {kit_models(process)}", ".option seed=1 ",
                                 f".temp {temp}", f".param vdd={vdd}", *(f".param {k}={v}" for k, v in params)]) + "\n")
    netlist.write_text("* The cells of bench ring\n" + cells)
    return header, netlist


def schematic_cell(name=CELL):
    """a kit cell from its .cdl as signoff copies it: devices named N..., no w"""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", kit(parasitics.KIT_CELLS).read_text(), re.M | re.S | re.I)
    return "\n".join("N" + re.sub(r"\s+w=\S+", "", line, flags=re.I) if line[:1].lower() == "m" else line
                     for line in found.group(0).splitlines()) + "\n"


def extracted_cell(name=CELL):
    """the kit's extracted cell with its parasitic subcircuits, devices named N..., no W"""
    text = kit(parasitics.KIT_CELLS.replace(".cdl", ".sp")).read_text()
    parts = [match.group(0) for match in re.finditer(rf"^\.subckt\s+PM_{name}%\S+.*?^\.ends.*?$", text, re.M | re.S | re.I)]
    parts.append(re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.M | re.S | re.I).group(0))
    lines = "\n".join(parts).splitlines()
    return "\n".join("N" + re.sub(r"\s+W=\S+", "", line) if line[:1].lower() == "m" else line for line in lines) + "\n"


def ports(cell_text, name=CELL):
    return re.search(rf"^\.subckt\s+{name}\s+(.*)$", cell_text, re.M | re.I).group(1).split()


def ring_deck(includes, pins=("A", "VDD", "VSS", "Y")):
    """five stages of one inverter cell in a ring, with the pins in the order of its netlist"""
    nodes = [f"n{k}" for k in range(STAGES)]
    lines = ["kit inverter ring", includes.rstrip(), f"vdd vdd 0 {VDD}"]
    for k in range(STAGES):
        nets = {"A": nodes[k], "Y": nodes[(k + 1) % STAGES], "VDD": "vdd", "VSS": "0"}
        lines.append(f"x{k} " + " ".join(nets[pin.upper()] for pin in pins) + f" {CELL}")
    lines += [f".ic v(n0)=0 v(n1)={VDD} v(n2)=0", ".control", f"tran 0.5p {STOP:g} 0 0.5p uic",
              "wrdata ring.dat v(n0)", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_hz(time, wave, vdd=VDD, settle=SETTLE):
    """mean frequency of a ring node from its rising crossings of half supply after settle"""
    return waveform.frequency(waveform.crossings(time, wave, vdd / 2, "rise"), start=settle)


def run_ring(deck, folder, checked=True):
    """a ring's frequency through spice.run; an unchecked run is for the references that carry no estimate"""
    with pytest.MonkeyPatch.context() as patch:
        if not checked:
            patch.setattr(parasitics, "check_deck", lambda text, origin=None, depth=0: 1)
        spice.run(deck, folder, name="ring")
    time, (wave,) = spice.read_wrdata(folder / "ring.dat", 1)
    return ring_hz(time, wave)


def within(hz, reference):
    return abs(hz / reference - 1) <= BOUND


@pytest.fixture(scope="module")
def rings(tmp_path_factory):
    """the ring frequencies of the estimate, of each term alone, of neither and of the extraction,
    every ring at signoff's typical corner"""
    folder = tmp_path_factory.mktemp("rings")
    header, netlist = signoff_files(folder / "signoff", schematic_cell())
    estimate_header, estimate_cells = parasitics.prepare(header, netlist, folder / "estimate", scale=1.0)
    extracted = folder / "extracted.spice"
    extracted.write_text(extracted_cell())
    schematic_pins, extracted_pins = ports(schematic_cell()), ports(extracted_cell())
    decks = {"estimate": (estimate_header, estimate_cells, True),
             "fringe_only": (estimate_header, netlist, False),
             "junction_only": (header, estimate_cells, False),
             "neither": (header, netlist, False),
             "extracted": (header, extracted, False)}
    found = {}
    for name, (models, cells, checked) in decks.items():
        pins = extracted_pins if name == "extracted" else schematic_pins
        found[name] = run_ring(ring_deck(f".include {models}\n.include {cells}", pins), folder / name, checked)
    return found


def test_ring_pins_follow_each_netlist_order():
    assert ports(schematic_cell()) == ["A", "VDD", "VSS", "Y"]
    assert ports(extracted_cell()) == ["VSS", "VDD", "A", "Y"]
    assert f"x0 0 vdd n0 n1 {CELL}" in ring_deck(".include x", ["VSS", "VDD", "A", "Y"])
    assert f"x0 n0 vdd 0 n1 {CELL}" in ring_deck(".include x")


def test_kit_ring_with_the_estimate_matches_the_extraction_within_one_percent(rings):
    assert abs(rings["extracted"] / EXTRACTED_HZ - 1) < 0.002, rings
    assert within(rings["estimate"], rings["extracted"]), rings


def test_each_term_alone_and_neither_miss_the_bound(rings):
    for name in ("fringe_only", "junction_only", "neither"):
        assert not within(rings[name], rings["extracted"]), (name, rings)
    assert rings["fringe_only"] > rings["estimate"] and rings["neither"] > 1.5 * rings["estimate"]


def sampled(hz, stop=1e-9, step=0.1e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, VDD / 2 * (1 - np.cos(2 * np.pi * (time * hz + phase)))


def test_ring_measurement_known_answer():
    time, wave = sampled(20e9)
    assert ring_hz(time, wave, settle=0.1e-9) == pytest.approx(20e9, rel=1e-4)
    time, wave = sampled(31e9, phase=0.3)
    assert ring_hz(time, wave, settle=0.1e-9) == pytest.approx(31e9, rel=1e-4)

    # a flat or a too short waveform must fail
    with pytest.raises(waveform.WaveformError):
        ring_hz(time, np.full_like(time, VDD / 2 - 0.1), settle=0.1e-9)
    time, wave = sampled(20e9, stop=0.2e-9)
    with pytest.raises(waveform.WaveformError):
        ring_hz(time, wave, settle=0.1e-9)


def kit_text():
    return kit_models().read_text()


def test_model_cards_set_the_fringe_on_both_cards_and_the_margin_copies():
    cards = parasitics.read_cards(parasitics.model_cards(kit_text()))
    assert set(cards) == {"nmos_lvt", "pmos_lvt", "nmos_lvt_margin", "pmos_lvt_margin"}
    for name in ("nmos_lvt", "pmos_lvt"):
        assert cards[name] == {"cfs": [2.1e-10], "cfd": [2.1e-10]}
        assert cards[name + "_margin"] == {"cfs": [3.36e-10], "cfd": [3.36e-10]}


def test_margin_scale_gives_the_margin_fringe_on_every_card(tmp_path):
    header, netlist = signoff_files(tmp_path / "signoff", schematic_cell())
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125", "SIGNOFF_RES_SCALE": "1",
           "SIGNOFF_CAP_SCALE": "1", "SIGNOFF_WIRE_SCALE": "1", parasitics.SCALE_VARIABLE: "1.6"}
    spice.Corner.from_env(env)
    text = (tmp_path / "run" / "estimate" / parasitics.CARD_NAME).read_text()
    cards = parasitics.read_cards(text)
    assert all(entries == {"cfs": [3.36e-10], "cfd": [3.36e-10]} for entries in cards.values()), cards
    assert parasitics.check_card(text, 1.6) == pytest.approx(1.6)
    with pytest.raises(EstimateError):
        parasitics.check_card(text, 1.0)
    assert parasitics.MARGIN_SCALE == 1.6

    # a margin copy never takes less than the run's own fringe
    assert parasitics.fringes(1.0) == (2.1e-10, pytest.approx(3.36e-10))
    assert parasitics.fringes(2.0) == (4.2e-10, 4.2e-10)


@pytest.mark.parametrize("text", ["0.5", "4.5", "0", "-1.6", "1.6x", "", "nan", "inf"])
def test_a_fringe_scale_out_of_range_or_not_a_number_fails(text):
    with pytest.raises(EstimateError):
        parasitics.fringe_scale({parasitics.SCALE_VARIABLE: text})


def test_fringe_scale_defaults_to_one_and_reads_the_environment():
    assert parasitics.fringe_scale({}) == 1.0
    assert parasitics.fringe_scale({parasitics.SCALE_VARIABLE: "1.6"}) == 1.6
    assert parasitics.fringe_scale({parasitics.SCALE_VARIABLE: "4"}) == 4.0


def test_no_corner_parameter_scales_the_estimate(tmp_path):
    cells = schematic_cell()
    plain = parasitics.prepare(*signoff_files(tmp_path / "plain", cells), tmp_path / "plain" / "estimate", 1.0)
    scaled = parasitics.prepare(*signoff_files(tmp_path / "scaled", cells, params=(
        ("res_scale", 1.15), ("cap_scale", 1.15), ("wire_scale", 2.0))), tmp_path / "scaled" / "estimate", 1.0)
    for name in (parasitics.CARD_NAME, parasitics.NETLIST_NAME):
        assert (tmp_path / "plain" / "estimate" / name).read_text() == (tmp_path / "scaled" / "estimate" / name).read_text()
    assert "{" not in (tmp_path / "plain" / "estimate" / parasitics.CARD_NAME).read_text()
    assert "wire_scale=2.0" in scaled[0].read_text() and "wire_scale=1.0" in plain[0].read_text()


def test_wire_scale_acts_on_the_net_loads_alone():
    # every product with wire_scale in a cell or a bench is a 0.15 fF net load, which also takes cap_scale
    loads = 0
    for path in [*(ROOT / "spice").glob("*.sp"), *(ROOT / "bench").glob("*.sp"), *(ROOT / "bench").glob("*.py")]:
        for line in path.read_text().splitlines():
            for hit in re.finditer(r"[\w.*/+-]*wire_scale[\w.*/+-]*", line):
                if path.suffix == ".py" and not re.search(r"[*/]", hit.group(0)):
                    continue
                if path.suffix == ".sp" and line.lower().startswith(".param"):
                    assert re.search(r"\bwire_scale=1(\.0)?(\s|$)", line), (path.name, line)
                    continue
                assert hit.group(0) == "0.15f*cap_scale*wire_scale", (path.name, line)
                if path.suffix == ".sp":
                    assert line[:1].lower() == "c", (path.name, line)
                loads += 1
    assert loads > 100
    assert "wire_scale" not in (ROOT / "bench" / "parasitics.py").read_text()


def test_garbled_kit_cards_fail():
    text = kit_text()
    card = re.search(r"^\.model\s+nmos_lvt\s.*?(?=^\.model)", text, re.M | re.S).group(0)
    with pytest.raises(EstimateError, match="cfs"):
        parasitics.model_cards(text.replace(card, re.sub(r"\+cfs\s*=\s*0\s+", "+", card)))
    with pytest.raises(EstimateError, match="cfd"):
        parasitics.model_cards(text.replace(card, card.replace("cfd     = 0", "cfd     = 0 cfd = 0")))
    with pytest.raises(EstimateError, match="pmos_lvt"):
        parasitics.model_cards(re.sub(r"^\.model\s+pmos_lvt\b", ".model pmos_other", text, flags=re.M))


def written_card(tmp_path):
    header, netlist = signoff_files(tmp_path / "signoff", schematic_cell())
    estimate_header, estimate_cells = parasitics.prepare(header, netlist, tmp_path / "estimate", 1.0)
    return tmp_path / "estimate" / parasitics.CARD_NAME, estimate_header, estimate_cells


def garble(text, how):
    if how == "cfs missing":
        return re.sub(r"(\.model nmos_lvt .*?)\bcfs\s*=\s*\S+", r"\1", text, count=1, flags=re.S)
    if how == "fringe twice":
        return re.sub(r"(\.model pmos_lvt .*?\n)", r"\1+cfs = 2.1e-10 cfd = 2.1e-10\n", text, count=1, flags=re.S)
    if how == "cfs and cfd differ":
        return re.sub(r"(\.model nmos_lvt .*?\bcfd\s*=\s*)2\.1e-10", r"\g<1>2.8e-10", text, count=1, flags=re.S)
    if how == "fringe left at zero":
        return text.replace("2.1e-10", "0")
    if how == "margin copy missing":
        return text[:text.index(".model nmos_lvt_margin")]
    if how == "margin copy at 1x":
        return text.replace("3.36e-10", "2.1e-10")
    if how == "no mark":
        return text.split("\n", 1)[1]
    raise ValueError(how)


GARBLED = ["cfs missing", "fringe twice", "cfs and cfd differ", "fringe left at zero", "margin copy missing",
           "margin copy at 1x", "no mark"]


@pytest.mark.parametrize("how", GARBLED)
def test_a_garbled_estimate_card_fails(tmp_path, how):
    card, header, cells = written_card(tmp_path)
    assert parasitics.check_card(card.read_text()) == 1.0
    card.write_text(garble(card.read_text(), how))
    with pytest.raises(EstimateError):
        parasitics.check_card(card.read_text())
    with pytest.raises(spice.DeckError):
        spice.run(ring_deck(f".include {header}\n.include {cells}"), tmp_path / "run", name="ring")


def test_kit_cells_get_their_perimeter_a_fin():
    text = parasitics.kit_cell(kit(parasitics.KIT_CELLS).read_text(), "BUFx2_ASAP7_75t_L")
    devices = [line for line in text.splitlines() if parasitics.DEVICE.match(line)]
    assert len(devices) == 4
    assert "NMM3 Y AN VSS VSS nmos_lvt l=20n nfin=6 psej=5.4e-08 pdej=5.4e-08" in devices
    assert "NMM1 AN A VDD VDD pmos_lvt l=20n nfin=2 psej=1.8e-08 pdej=1.8e-08" in devices
    assert " w=" not in text.lower()
    with pytest.raises(EstimateError):
        parasitics.kit_cell(kit(parasitics.KIT_CELLS).read_text(), "NOSUCHCELL_ASAP7_75t_L")


def test_every_device_line_in_spice_carries_its_perimeter_a_fin():
    devices = 0
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for line in parasitics.logical_lines(path.read_text()):
            if line[:1].lower() != "n":
                continue
            assert parasitics.DEVICE.match(line), f"{path.name}: device line not read: {line}"
            parasitics.check_device(line)
            fins = int(re.search(r"\bnfin=(\d+)", line).group(1))
            assert f"psej={fins * 9}n pdej={fins * 9}n" in line, f"{path.name}: {line}"
            devices += 1
    assert devices > 300


@pytest.mark.parametrize("line", [
    "Nn out in vss vss nmos_lvt L=20n nfin=12 psej=9n pdej=9n $ per device, not per fin",
    "Nn out in vss vss nmos_lvt L=20n nfin=12 psej=108n",
    "Nn out in vss vss nmos_lvt L=20n nfin=12 pdej=108n",
    "Nn out in vss vss nmos_lvt L=20n nfin=12",
    "Nn out in vss vss nmos_lvt L=20n nfin=12 psej=108n pdej=54n",
    "Nn out in vss vss nmos_lvt L=20n nfin=12 psej=108n pdej=108n psej=108n",
    "Nn out in vss vss pmos_lvt_margin L=20n psej=108n pdej=108n",
    "Nn out in vss vss nmos_lvt L=20n nfin=12 psej={108n} pdej=108n",
])
def test_a_wrong_perimeter_fails(line):
    assert parasitics.DEVICE.match(line)
    with pytest.raises(EstimateError):
        parasitics.check_device(line)


def test_a_perimeter_a_fin_passes():
    parasitics.check_device("Nn out in vss vss nmos_lvt L=20n nfin=12 psej=108n pdej=108n $ load")
    parasitics.check_device("Np out in vdd vdd pmos_lvt_margin l=40n nfin=3 psej=2.7e-08 pdej=27n")


@pytest.fixture
def fake_ngspice(monkeypatch):
    """spice.run with ngspice answered by a clean log; returns the decks that it ran"""
    decks = []

    def run(command, cwd, **options):
        decks.append((Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, stdout="Circuit: fake\nx = 1\n")
    monkeypatch.setattr(spice.subprocess, "run", run)
    return decks


def test_spice_run_takes_a_deck_with_the_estimate(tmp_path, fake_ngspice):
    card, header, cells = written_card(tmp_path)
    values, _ = spice.run(ring_deck(f".include {header}\n.include {cells}"), tmp_path / "run", name="ring",
                          values=["x"])
    assert values == {"x": 1.0} and len(fake_ngspice) == 1


def refused(tmp_path):
    card, header, cells = written_card(tmp_path)
    bare = tmp_path / "signoff" / "cells.spice"
    kit_card = kit_models()
    return {
        "no card": f".include {cells}",
        "kit card": f".include {kit_card}\n.include {cells}",
        "kit card beside the estimate": f".include {header}\n.include {kit_card}\n.include {cells}",
        "estimate twice": f".include {header}\n.include {card}\n.include {cells}",
        "device without its perimeter": f".include {header}\n.include {bare}",
        "device of its own without its perimeter": f".include {header}\n.include {cells}\n"
                                                   "Nx a b 0 0 nmos_lvt l=20n nfin=4",
        "altermod of cfs": f".include {header}\n.include {cells}\n.control\naltermod nmos_lvt cfs=2.8e-10\n.endc",
        "altermod of cfd": f".include {header}\n.include {cells}\n.control\naltermod pmos_lvt cfd=2.8e-10\n.endc",
        "model of its own": f".include {header}\n.include {cells}\n.model nmos_lvt bsimcmg_va type=1",
        "missing include": f".include {header}\n.include {cells}\n.include {tmp_path / 'nothing.sp'}",
    }


@pytest.mark.parametrize("case", ["no card", "kit card", "kit card beside the estimate", "estimate twice",
                                  "device without its perimeter", "device of its own without its perimeter",
                                  "altermod of cfs", "altermod of cfd", "model of its own", "missing include"])
def test_spice_run_refuses_a_deck_without_the_estimate(tmp_path, fake_ngspice, case):
    with pytest.raises(spice.DeckError):
        spice.run(ring_deck(refused(tmp_path)[case]), tmp_path / "run", name="ring")
    assert fake_ngspice == []


def test_spice_run_takes_a_resumed_script_whose_circuit_carries_the_estimate(tmp_path, fake_ngspice):
    card, header, cells = written_card(tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    circuit = folder / "slice.sp"
    circuit.write_text(ring_deck(f".include {header}\n.include {cells}"))
    script = snapshot.resume_deck("ring from a snapshot", circuit.name, folder / "snapshot1.bin", ["resume"])
    spice.run(script, folder, name="resume")
    assert len(fake_ngspice) == 1 and "snload slice.sp" in fake_ngspice[0]

    circuit.write_text(ring_deck(f".include {kit_models()}\n.include {cells}"))
    with pytest.raises(spice.DeckError):
        spice.run(script, folder, name="resume")
    circuit.unlink()
    with pytest.raises(spice.DeckError):
        spice.run(script, folder, name="resume")
    assert len(fake_ngspice) == 1


def test_hand_run_loop_block_carries_the_estimate(tmp_path, monkeypatch):
    monkeypatch.delenv(parasitics.SCALE_VARIABLE, raising=False)
    written = parasitics.write_by_hand("tt", tmp_path, ["BUFx2_ASAP7_75t_L"])
    assert [path.name for path in written] == [parasitics.CARD_NAME, "BUFx2_ASAP7_75t_L.sp"]
    lines = loop.DECK.read_text().splitlines()
    block = lines[1:lines.index("")]
    assert block[0] == f".include ../build/loop/{parasitics.CARD_NAME}"
    assert ".include ../build/loop/BUFx2_ASAP7_75t_L.sp" in block
    assert not any(".pm" in line and parasitics.CARD_NAME not in line for line in block)
    text = "\n".join(block).replace("../build/loop/", f"{tmp_path}/").replace("../spice/", f"{ROOT / 'spice'}/")
    assert parasitics.check_deck(text) == 1
    assert parasitics.check_card(written[0].read_text(), 1.0) == 1.0

    # make loop-deck writes the same files through the command line
    assert parasitics.main(["hand", "--out", str(tmp_path / "cli"), "BUFx2_ASAP7_75t_L"]) == 0
    for path in written:
        assert (tmp_path / "cli" / path.name).read_text() == path.read_text()
    assert parasitics.main(["hand", "--out", str(tmp_path / "bad"), "NOSUCHCELL_ASAP7_75t_L"]) == 1
