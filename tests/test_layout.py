"""Layout extraction (Magic) and LVS (Netgen) of sky130_fd_sc_hd__dfxtp_1.

Schematic mutants are generated at test time from the kit's spice/ netlist into
tmp_path; nothing of the kit is copied into the repository.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cellar_watch.kit import Kit, NoKitError, find_kit
from cellar_watch.kit.layout import LayoutError, extract, lvs

CELL = "dfxtp_1"


@pytest.fixture(scope="module")
def kit() -> Kit:
    return find_kit()


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    """One extraction shared by the whole module."""
    return extract(kit, CELL, tmp_path_factory.mktemp("extract"))


def _device_lines(subckt_text: str) -> list[int]:
    lines = subckt_text.splitlines()
    return [i for i, line in enumerate(lines) if line[:1].upper() == "X"]


def _mutant(kit: Kit, tmp_path: Path, edit) -> Path:
    """The kit's subckt of CELL with its first device line passed through ``edit``."""
    lines = kit.cell_subckt(CELL).splitlines()
    i = _device_lines("\n".join(lines))[0]
    new = edit(lines[i])
    assert new != lines[i]
    lines[i] = new
    path = tmp_path / "schematic.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_extract_and_lvs_against_kit(kit, extracted, tmp_path):
    assert extracted.subckt == "sky130_fd_sc_hd__dfxtp_1"
    assert set("CLK D Q VPWR VGND VPB VNB".split()) <= set(extracted.ports)
    assert extracted.n_devices == 24
    assert extracted.n_caps > 0
    assert extracted.area_um2 == pytest.approx(20.0192, abs=1e-6)
    result = lvs(kit, CELL, extracted.netlist, None, tmp_path)
    assert result.ok, result.summary
    assert result.summary.startswith("Circuits match uniquely.")


def test_lvs_width_change_is_property_error(kit, extracted, tmp_path):
    def wider(line: str) -> str:
        return re.sub(r"\bw=(\d+(?:\.\d+)?)u", lambda m: f"w={float(m.group(1)) * 1.5:g}u", line, count=1)

    result = lvs(kit, CELL, extracted.netlist, _mutant(kit, tmp_path, wider), tmp_path)
    assert result.match
    assert result.property_errors and not result.ok
    assert any(" w " in f" {e} " for e in result.property_errors)


def test_lvs_rewired_device_does_not_match(kit, extracted, tmp_path):
    def rewire(line: str) -> str:           # X<n> drain gate source bulk model ...
        words = line.split()
        signal = next(p for p in ("D", "CLK", "Q") if p not in words[1:5])
        words[2] = signal                   # the gate moves to another net
        return " ".join(words)

    result = lvs(kit, CELL, extracted.netlist, _mutant(kit, tmp_path, rewire), tmp_path)
    assert not result.match and not result.ok


def test_missing_cell_is_nokit(kit, tmp_path):
    with pytest.raises(NoKitError, match="nokit"):
        extract(kit, "no_such_cell_1", tmp_path)


def test_unreadable_layout_is_layout_error(kit, tmp_path):
    # A kit whose only layout is not a .mag file; its libs.tech is the real kit's (read only).
    root = tmp_path / kit.name
    mag = root / "libs.ref" / "sky130_fd_sc_hd" / "mag" / "sky130_fd_sc_hd__broken_1.mag"
    mag.parent.mkdir(parents=True)
    mag.write_text("this is not a magic layout\n")
    (root / "libs.tech").symlink_to(kit.root / "libs.tech")
    with pytest.raises(LayoutError, match="broken_1.mag"):
        extract(Kit(root, kit.name), "broken_1", tmp_path / "out")


def test_extracted_netlist_simulates_with_kit_models(kit, extracted, tmp_path):
    """W/L of the extracted devices equal the kit netlist's under the models' scale=1u."""
    shutil.copy(kit.models.parent / "spinit", tmp_path / ".spiceinit")   # ngbehavior=hsa
    (tmp_path / "kit_cell.spice").write_text(
        kit.cell_subckt(CELL).replace(extracted.subckt, "kit_cell", 1))
    nets = " ".join({"VNB": "VGND", "VPB": "VPWR"}.get(p, p) for p in extracted.ports)
    deck = tmp_path / "check.cir"
    deck.write_text(f"""* extracted vs kit {CELL}
.lib {kit.models} tt
.include {extracted.netlist}
.include kit_cell.spice
Vp VPWR 0 1.8
Vg VGND 0 0
Vc CLK 0 0
Vd D 0 1.8
X1 {nets} {extracted.subckt}
X2 {nets.replace(' Q', ' Q2')} kit_cell
.control
op
show m : w l ad
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    out = run.stdout + run.stderr
    assert "rror" not in out, out[-2000:]
    params: dict[str, dict[str, list[float]]] = {}
    names: list[str] = []
    for line in out.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] in (["w"], ["l"], ["ad"]) and len(words) == len(names) + 1:
            for name, value in zip(names, words[1:]):
                inst = name.split(".")[1]                     # m.x1.x23.msky130... -> x1
                params.setdefault(inst, {}).setdefault(words[0], []).append(float(value))
    assert len(params["x1"]["w"]) == len(params["x2"]["w"]) == 24
    for key in ("w", "l"):
        assert sorted(params["x1"][key]) == pytest.approx(sorted(params["x2"][key]), rel=1e-9)
    assert 1e-7 < min(params["x1"]["w"]) and max(params["x1"]["w"]) < 2e-6   # metres, i.e. scale applied once
    assert min(params["x1"]["ad"]) > 0 and max(params["x2"]["ad"]) == 0      # junction areas only in layout


def test_extracted_netlist_is_canonical(kit, extracted, tmp_path):
    """Magic's ext2spice writes the capacitor lines in an order that changes from run to run; the
    netlist written is the same text whatever order (and node order) its elements came in, so
    the reuse key's netlist hash does not change with it."""
    from cellar_watch.kit.layout import canonical_elements
    name = kit.cell_name(CELL)
    text = extracted.netlist.read_text()
    assert canonical_elements(text, name) == text
    lines = text.split("\n")
    els = [ln for ln in lines if ln[:1] in ("X", "C")]
    assert len([e for e in els if e[0] == "C"]) == extracted.n_caps > 1
    shuffled = els[::-1]
    shuffled = [" ".join([e.split()[0], e.split()[2], e.split()[1], e.split()[3]]) if e[0] == "C" else e for e in shuffled]
    rest = [ln for ln in lines if ln[:1] not in ("X", "C")]
    end = rest.index(".ends")
    other = "\n".join(rest[:end] + shuffled + rest[end:])
    assert other != text
    assert canonical_elements(other, name) == text
