"""An unknown kit, a missing cell or a missing model file is a clear 'nokit' error with the path."""
import pytest

from cellar_watch.kit import NoKitError, find_kit


def test_unknown_kit(tmp_path):
    with pytest.raises(NoKitError, match=r"nokit: unknown kit 'nokit'.*") as e:
        find_kit(tmp_path, "nokit")
    assert str(tmp_path) in str(e.value)


def test_missing_kit_root(tmp_path):
    with pytest.raises(NoKitError, match="nokit: kit sky130A not found") as e:
        find_kit(tmp_path / "nowhere", "sky130A")
    assert "nowhere" in str(e.value)


def test_missing_cell(kit):
    with pytest.raises(NoKitError, match="nokit: layout of dfxtp_99") as e:
        kit.mag("dfxtp_99")
    assert "sky130_fd_sc_hd__dfxtp_99.mag" in str(e.value)
    with pytest.raises(NoKitError, match="nokit: cell dfxtp_99 not in the kit's spice netlist"):
        kit.cell_subckt("dfxtp_99")


def test_missing_model_file(tmp_path):
    root = tmp_path / "sky130A"
    (root / "libs.ref" / "sky130_fd_sc_hd").mkdir(parents=True)
    k = find_kit(tmp_path, "sky130A")
    with pytest.raises(NoKitError, match="nokit: model library") as e:
        k.models
    assert "sky130.lib.spice" in str(e.value)
