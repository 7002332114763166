"""Listed cells are kit transistors and passives, and the lane uses every one."""
import os
import re
import sys
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402

with open(os.path.join(ROOT, "signoff", "kauri.toml"), "rb") as handle:
    CONFIGURATION = tomllib.load(handle)
CELLS = {cell["name"]: cell["schematic"] for cell in CONFIGURATION["cell"]}
PARENTS = {"ctle": "analog/ctle.sp", "la": "analog/la.sp", "demux8": "analog/demux8.sp", "rx_lane": "analog/rx_lane.sp"}
DEVICE_MODELS = {"nmos_lvt", "pmos_lvt"}
JUNCTION = ("asej", "adej", "psej", "pdej")


def statements(path):
    """Logical SPICE lines of a file, comments removed and continuations joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = re.split(r"\s\$\s|\s\$$|;", raw.rstrip("\n"))[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+") and lines:
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
    return lines


def subcircuits(path):
    """Name to (ports, body statements) for every subcircuit in a file."""
    found = {}
    current = None
    for line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance_target(line):
    """The subcircuit name of an X line."""
    words = [w for w in line.split() if "=" not in w]
    return words[-1]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_is_kit_devices_and_passives(name):
    path = os.path.join(ROOT, CELLS[name])
    assert os.path.isfile(path), f"{CELLS[name]} is missing"
    circuits = subcircuits(path)
    assert list(circuits) == [name], f"{CELLS[name]} must hold exactly the subcircuit {name}"
    ports, body = circuits[name]
    assert "vdd" in ports and "vss" in ports
    devices = 0
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "N":
            devices += 1
            model = words[5]
            assert model in DEVICE_MODELS, f"{name}: {words[0]} uses {model}"
            settings = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
            assert "nfin" in settings, f"{name}: {words[0]} has no fin count"
            for key in JUNCTION:
                assert key in settings, f"{name}: {words[0]} has no {key}"
        elif kind == "R":
            assert "rfac" in line, f"{name}: {words[0]} does not scale with rfac"
        elif kind == "C":
            assert "cfac" in line or "{cw}" in line, f"{name}: {words[0]} does not scale with cfac"
        elif kind == ".":
            assert words[0].lower() in (".param",), f"{name}: {words[0]} is not allowed in a leaf"
        else:
            pytest.fail(f"{name}: {words[0]} is neither a kit device nor a passive")
    assert devices > 0, f"{name} holds no transistor"


@pytest.mark.parametrize("name", sorted(PARENTS))
def test_parent_only_wires_leaves(name):
    circuits = subcircuits(os.path.join(ROOT, PARENTS[name]))
    assert name in circuits
    for line in circuits[name][1]:
        words = line.split()
        if words[0].upper().startswith("X"):
            target = instance_target(line)
            assert target in CELLS or target in PARENTS, f"{name}: {words[0]} instantiates {target}"
        elif words[0].startswith("Cw_"):
            assert words[3] == "{cw}", f"{name}: {words[0]} is not a wire load"
        else:
            pytest.fail(f"{name}: {words[0]} is more than wiring")


def reached_cells():
    """Cells reached from the lane deck through its parents."""
    definitions = {}
    for path in PARENTS.values():
        definitions.update(subcircuits(os.path.join(ROOT, path)))
    reached = set()
    pending = ["rx_lane"]
    while pending:
        name = pending.pop()
        for line in definitions[name][1]:
            if line.upper().startswith("X"):
                target = instance_target(line)
                if target in CELLS:
                    reached.add(target)
                elif target in definitions:
                    pending.append(target)
                else:
                    raise AssertionError(f"{name} instantiates unknown {target}")
    return reached


def test_lane_deck_uses_every_cell(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    codes = lane.read_codes(os.path.join(ROOT, "tests", "cases", "lane_codes.json"))
    deck, _, _ = lane.write_deck(str(tmp_path), str(header), str(netlist), codes, 0.7)
    text = open(deck).read()
    assert f".include {netlist}" in text
    assert "behavioural" not in text
    for path in PARENTS.values():
        assert f".include {os.path.join(ROOT, path)}" in text
    assert re.search(r"^Xlane .* rx_lane$", text, re.MULTILINE)
    assert reached_cells() == set(CELLS)


def test_lane_bench_lists_every_cell():
    benches = {bench["name"]: bench for bench in CONFIGURATION["bench"]}
    assert set(benches["lane"]["cell"]) == set(CELLS)


def test_supplies_come_before_the_hundredth_port():
    # ngspice 45 reads a port past the hundredth as a parameter of the same name, and vdd is one
    for path in list(CELLS.values()) + list(PARENTS.values()):
        for name, (ports, _) in subcircuits(os.path.join(ROOT, path)).items():
            for supply in ("vdd", "vss"):
                if supply in ports:
                    assert ports.index(supply) < 99, f"{name}: {supply} is port {ports.index(supply) + 1}"


def test_delay_line_matches_its_generator(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "analog"))
    import generate_delayline
    with open(os.path.join(ROOT, "analog", "delayline.sp")) as handle:
        assert handle.read() == generate_delayline.delayline(generate_delayline.DEFAULTS)
