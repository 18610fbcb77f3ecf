import pytest

from cellar_watch.decks.render import TemplateError, render, render_text, write_run


def test_undefined_parameter_is_an_error():
    with pytest.raises(TemplateError, match="undefined.*vdd"):
        render_text("V1 a 0 @vdd@", {})


def test_unused_parameter_is_an_error():
    with pytest.raises(TemplateError, match="unused.*temp"):
        render_text("V1 a 0 @vdd@", {"vdd": 1.8, "temp": 25})


def test_every_package_template_renders_only_with_its_parameters():
    keys = ("subckt", "point", "netlist_kind", "models", "corner", "netlist", "temp_c", "supplies", "sources",
            "loads", "dut_nets")
    for name in ("delay.sp", "constraint.sp"):
        assert "@" not in render(name, {k: "x" for k in keys})


def test_run_folder_keeps_deck_and_parameters(tmp_path):
    p = write_run(tmp_path / "run", "deck.sp", "constraint.sp",
                  {k: "x" for k in ("subckt", "point", "netlist_kind", "models", "corner", "netlist",
                                    "temp_c", "supplies", "sources", "loads", "dut_nets")})
    assert p.exists() and (tmp_path / "run" / "deck.sp.params.json").exists()
