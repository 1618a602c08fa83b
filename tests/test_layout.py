"""Tests of the stage-1 MDAC core layout script against its schematic."""

import collections
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kradc_mdac1_core.py"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# the layout tests need klayout and the kit, and fail without them
import klayout.db as klayout  # noqa: E402

if not STDCELLS.exists():
    raise RuntimeError(f"the IHP SG13G2 kit is not installed: {STDCELLS} is missing")


def load_script():
    spec = importlib.util.spec_from_file_location("core_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def number(text, values):
    text = text.strip("{}'")
    for name, value in values.items():
        text = re.sub(rf"\b{name}\b", repr(value), text)
    text = re.sub(r"(\d+(?:\.\d+)?)([fpnum])\b", lambda m: f"({m[1]}*{SCALE[m[2]]})", text)
    return float(eval(text))


def read_subcircuits(paths):
    circuits = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().replace("\n+", " ").splitlines():
            words = re.sub(r"\s*=\s*", "=", line.split("$")[0]).split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = circuits[words[1].lower()] = {
                    "ports": [w for w in words[2:] if "=" not in w],
                    "defaults": dict(w.split("=") for w in words[2:] if "=" in w), "lines": []}
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and words[0][0] in "Xx":
                current["lines"].append(words)
    return circuits


def flatten(circuits, name, nodes, values, prefix, found):
    circuit = circuits[name]
    values = {**{k.lower(): number(v, values) for k, v in circuit["defaults"].items()}, **values}
    ports = dict(zip((p.lower() for p in circuit["ports"]), nodes))
    for words in circuit["lines"]:
        pins = [w for w in words[1:] if "=" not in w]
        model, pins = pins[-1].lower(), [ports.get(p.lower(), prefix + p.lower()) for p in pins[:-1]]
        given = {k.lower(): number(v, values) for k, v in (w.split("=") for w in words[1:] if "=" in w)}
        if model in circuits:
            inner = {k.lower(): number(v, given) for k, v in circuits[model]["defaults"].items()}
            flatten(circuits, model, pins, {**inner, **given}, f"{prefix}{words[0].lower()}.", found)
        else:
            found.append((model, pins, given))
    return found


def ota_net(pin):
    """An OTA net under the layout table's name, its clock complements marked as the OTA's own."""
    name = re.sub(r"^xota\.(xinv\d\.)?", "", pin)
    return "ota_" + name if name in ("p1b", "p2b", "p2eb") else name


def schematic_devices():
    """The core's schematic as a count of (kind, drain and source, gate, l, w, fingers)."""
    paths = [STDCELLS] + [ROOT / "cells" / f"{c}.spice" for c in ("kradc_sw", "kradc_ota", "kradc_mdac1_core")]
    circuits = read_subcircuits(paths)
    ports = [p.lower() for p in circuits["kradc_mdac1_core"]["ports"]]
    devices = collections.Counter()
    for model, pins, given in flatten(circuits, "kradc_mdac1_core", ports, {}, "", []):
        name = [ota_net(pin) if pin.startswith("xota.") else pin for pin in pins]
        if model == "cap_cmim":
            devices[("cap", name[0], name[1], round(given["w"] * 1e6, 3))] += 1
        else:
            key = (model[-4:], tuple(sorted((name[0], name[2]))), name[1], round(given["l"] * 1e6, 3))
            devices[key + (round(given["w"] * 1e6, 3), int(given.get("ng", 1)))] += 1
    return devices


def table_devices(script):
    """The layout script's table in the same form."""
    devices = collections.Counter()
    for kind, _, drain, gate, source, w, l, fingers in (script.SAMPLE + script.CALIBRATE + script.REFERENCE
                                                        + script.SWITCHES + script.OTA_SWITCHES + script.OTA
                                                        + script.CMFB + script.INVERTERS):
        key = (kind, tuple(sorted((drain.lower(), source.lower()))), gate.lower(), round(l, 3))
        devices[key + (round(w, 3), fingers)] += 1
    for name in script.ARRAY_ORDER:
        devices[("cap", "sum" + name[0].lower(), "b" + name.lower(), script.UNIT_SIDE)] += 1
    for _, high, low in script.OTA_CAPS:
        devices[("cap", high.lower(), low.lower(), script.OTA_CSIDE)] += 1
    return devices


def test_table_matches_the_schematic():
    print("comparing the layout's device table with the flattened schematic")
    script = load_script()
    schematic, table = schematic_devices(), table_devices(script)
    assert sum(schematic.values()) == 97
    assert schematic - table == collections.Counter()
    assert table - schematic == collections.Counter()


def test_a_changed_size_is_found():
    print("a pair 10% wider than its schematic")
    script = load_script()
    kind, name, drain, gate, source, w, l, fingers = script.OTA[1]
    script.OTA[1] = (kind, name, drain, gate, source, w * 1.1, l, fingers)
    assert table_devices(script) != schematic_devices()


def test_an_old_pair_length_is_found():
    print("an input pair at 0.35 um against the schematic's 0.2 um")
    script = load_script()
    kind, name, drain, gate, source, w, l, fingers = script.OTA[2]
    assert l == pytest.approx(0.2)
    script.OTA[2] = (kind, name, drain, gate, source, w, 0.35, fingers)
    assert table_devices(script) != schematic_devices()


def test_sides_keep_apart_in_a_channel():
    print("ordering a channel with both outputs and both summing nodes")
    script = load_script()
    for lower, both, upper in (({"OUTP", "OUTN", "x1", "x2"}, set(), {"VBP"}),
                               (set(), set(), {"SUMP", "SUMN", "VCMI", "P1"})):
        order = script.arrange(lower, both, upper)
        for first, second in (("OUTP", "OUTN"), ("SUMP", "SUMN")):
            if first in order:
                assert abs(order.index(first) - order.index(second)) >= 3

    # the summing nodes take the tracks nearest the input pair above
    nets = [net for net in script.arrange(set(), set(), {"SUMP", "SUMN", "VCMI", "P1", "VBN"}) if net]
    assert set(nets[-2:]) == {"SUMP", "SUMN"}


def cs_plate_neighbours(script):
    """The neighbours of each CMFB-side Cs plate in the two channels of the CMFB rows."""
    channels = (({"OUTN", "OUTP", "VBP", "VCMO", "VSS", "cmfb", "san", "sap", "sbn", "sbp"},
                 {"ota_p1b", "ota_p2b", "ota_p2eb"}, {"P1", "P2", "P2E"}),
                ({"OUTN", "OUTP", "VBP", "VCMO", "VDD", "ota_p1b", "ota_p2b", "ota_p2eb", "san", "sap"},
                 {"cmfb", "sbn", "sbp"}, set()))
    found = {"sbp": set(), "sbn": set()}
    for lower, both, upper in channels:
        nets = [net for net in script.arrange(lower, both, upper) if net]
        for index, net in enumerate(nets):
            if net in found:
                found[net] |= set(nets[max(index - 1, 0):index] + nets[index + 1:index + 2])
    return found


def test_cs_plates_keep_clear_of_clocks_and_the_other_output():
    print("ordering the CMFB channels around the floating Cs plates")
    script = load_script()
    clocks = {"ota_p1b", "ota_p2b", "ota_p2eb", "P1", "P2", "P2E"}
    found = cs_plate_neighbours(script)
    assert not found["sbp"] & (clocks | {"san"})
    assert not found["sbn"] & (clocks | {"sap"})


def test_a_clock_beside_a_cs_plate_is_found():
    print("the channel order without the Cs plate rule")
    script = load_script()
    for net in ("ota_p1b", "ota_p2b", "ota_p2eb", "cmfb", "san", "sbn", "sbp", "sap"):
        del script.ENDS[net]
    found = cs_plate_neighbours(script)
    assert found["sbp"] & {"ota_p1b"}


def test_every_port_is_labelled(tmp_path):
    print("drawing the core and reading its port labels")
    gds = tmp_path / "core.gds"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, str(SCRIPT), str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = klayout.Layout()
    layout.read(str(gds))
    cell = layout.cell("kradc_mdac1_core")
    labels = {shape.text_string for index in layout.layer_indexes() for shape in cell.shapes(index).each()
              if shape.is_text()}
    ports = read_subcircuits([ROOT / "cells" / "kradc_mdac1_core.spice"])["kradc_mdac1_core"]["ports"]
    assert set(ports) <= labels
