"""The model-file study's pure parts (cellar_watch/studies/model_files.py): no simulation here."""
from pathlib import Path

import pytest

from cellar_watch.kit import Kit, NoKitError
from cellar_watch.studies import model_files as mf

ROOT = Path(__file__).resolve().parents[1]


def test_kit_point_errors_take_the_kit_points_only():
    # ours on (1, 2, 3) x (10, 20); the kit's index (1, 3) x (10, 20, 30): four shared points
    ours = [[1.1, 2.0], [9.0, 9.0], [2.7, 4.4]]
    kit = [[1.0, 2.0, 5.0], [7.0, 7.0, 7.0], [3.0, 4.0, 6.0]]
    errs = mf.kit_point_errors(ours, (1.0, 2.0, 3.0), (10.0, 20.0), kit, (1.0, 2.5, 3.0), (10.0, 20.0, 30.0))
    assert errs == pytest.approx([0.1, 0.0, -0.1, 0.1])


def test_kit_point_errors_without_shared_points():
    with pytest.raises(ValueError, match="kit's index"):
        mf.kit_point_errors([[1.0]], (2.0,), (10.0,), [[1.0]], (1.0,), (10.0,))


def test_figures_from_given_errors():
    f = mf.figures([0.1, 0.0, -0.1, 0.1, -0.3], 0.10)
    assert f["n"] == 5
    assert f["signed_median"] == pytest.approx(0.0)
    assert f["abs_median"] == pytest.approx(0.1)        # G3's figure: median of |error|
    assert f["worst"] == pytest.approx(-0.3)            # the largest |error|, signed
    assert f["within_limit"] is True and f["limit"] == 0.10
    g = mf.figures([0.2, 0.25, -0.3], 0.20)
    assert g["abs_median"] == pytest.approx(0.25) and g["within_limit"] is False


def test_figures_with_a_missing_value():
    f = mf.figures([0.1, None, 0.0], 0.10)
    assert f["abs_median"] is None and f["signed_median"] is None and f["missing"] == 1
    assert f["within_limit"] is False


def test_format_table_has_a_row_per_set_and_table():
    fig = mf.figures([0.146, 0.15, 0.14], 0.10)
    r = {"sets": {"combined": {"tables": {"Q rising_edge from CLK": {"rise_transition": fig}}},
                  "binned": {"tables": {"Q rising_edge from CLK": {"rise_transition": mf.figures([0.01], 0.2)}}}}}
    text = mf.format_table(r)
    assert "combined" in text and "binned" in text and "+14.6 %" in text and "+1.0 %" in text
    assert "no (10%)" in text and "yes (20%)" in text


def test_kit_wrapper_returns_the_other_library(kit):
    binned = mf.kit_with_models(kit, "binned")
    assert binned.models == kit.root / "libs.tech" / "ngspice" / "sky130.lib.spice"
    assert binned.models.is_file() and binned.models != kit.models
    # everything else is the kit's
    assert binned.liberty("tt_025C_1v80") == kit.liberty("tt_025C_1v80")
    assert binned.cell_name("dfxtp_1") == kit.cell_name("dfxtp_1")
    # the combined set is the project's default model file
    assert mf.kit_with_models(kit, "combined").models == kit.models


def test_both_libraries_have_the_points_section(kit):
    for s in mf.MODEL_FILES:
        assert "tt" in mf.lib_sections(kit.root / mf.MODEL_FILES[s])


def test_decks_load_the_models_by_lib_and_corner():
    # the study swaps the file only: every deck loads `.lib "<models>" <corner>`
    text = (ROOT / "cellar_watch" / "decks" / "templates" / "delay.sp").read_text()
    assert '.lib "@models@" @corner@' in text


def test_missing_model_file_names_it(tmp_path):
    fake = Kit(tmp_path / "sky130A", "sky130A")
    with pytest.raises(mf.ModelFileError) as e:
        mf.kit_with_models(fake, "binned")
    assert isinstance(e.value, NoKitError)
    assert str(tmp_path / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice") in str(e.value)
    assert "binned model library" in str(e.value)
    # a wrapper whose file went away says so when the jobs ask for it
    gone = mf.ModelKit(tmp_path, "sky130A", tmp_path / "nothere.lib.spice", "binned")
    with pytest.raises(mf.ModelFileError, match="nothere.lib.spice"):
        gone.models


def test_model_file_without_the_section(tmp_path):
    lib = tmp_path / "sky130A" / mf.MODEL_FILES["binned"]
    lib.parent.mkdir(parents=True)
    lib.write_text("* no tt here\n.lib ss\n.include \"corners/ss.spice\"\n.endl ss\n")
    with pytest.raises(mf.ModelFileError, match="no section 'tt'.*sections: ss"):
        mf.kit_with_models(Kit(tmp_path / "sky130A", "sky130A"), "binned")
    with pytest.raises(ValueError, match="unknown model set"):
        mf.kit_with_models(Kit(tmp_path / "sky130A", "sky130A"), "continuous")


def test_drive_deck_from_the_output_devices(tmp_path):
    net = tmp_path / "cell.spice"
    net.write_text(".subckt c A VGND VNB VPB VPWR Q\n"
                   "X0 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65 l=0.15\n"
                   "X1 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15\n"
                   "X2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n")
    up = mf.output_devices(net, "Q", "VPWR", "pfet")
    down = mf.output_devices(net, "Q", "VGND", "nfet")
    assert [f[0] for f in up] == ["X1"] and [f[0] for f in down] == ["X0"]
    deck = mf.drive_deck(Path("/k/sky130.lib.spice"), "tt", 25.0, 1.8, up, down)
    assert '.lib "/k/sky130.lib.spice" tt' in deck
    assert "sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15" in deck and deck.rstrip().endswith(".end")
    with pytest.raises(ValueError, match="no nfet"):
        mf.output_devices(net, "n1", "VGND", "nfet")


def test_a_bad_point_is_one_line_and_exit_2(tmp_path, capsys):
    from cellar_watch.studies import model_files
    assert model_files.main(["--build", str(tmp_path / "b"), "--point", "tt_025C_9v99"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "9.99" in err and "Traceback" not in err
    assert not (tmp_path / "b").exists()
