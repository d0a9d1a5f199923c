import pytest

from pa_design import decks


def test_inline_writes_out_project_includes(tmp_path):
    (tmp_path / "part.inc").write_text("r1 a 0 1k\n")
    text = decks.inline(".include $ROOT/part.inc\nc1 a 0 1p\n", tmp_path)
    assert text.startswith("r1 a 0 1k")
    assert "$ROOT" not in text


def test_deck_carries_header_cells_and_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    path = decks.write(tmp_path, "ron", "ron: switch", "vg g 0 1.8\n.end\n", {"code": 4})
    lines = path.read_text().splitlines()
    assert lines[0] == "ron: switch"
    assert '.include "/corner/header.spice"' in lines and '.include "/corner/cells.spice"' in lines
    assert lines[-2:] == [".param code=4", ".end"]
    assert lines.count(".end") == 1


def test_figures_reads_the_last_value_of_each_name():
    text = "ron_ohm = 5.2e-01\nnoise line\nc_code4 = 2.9e-12\nRON_OHM =  0.53\nv_on  at= 1e-9\n"
    assert decks.figures(text) == pytest.approx({"ron_ohm": 0.53, "c_code4": 2.9e-12})


def test_bench_deck_writes_its_own_data_with_probes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "pa.sp").write_text("pa: title\n.control\nwrdata pa.dat v(out) idrain\n.endc\n.end\n")
    monkeypatch.chdir(tmp_path)
    path = decks.write_bench("pa", tmp_path, "pa_code4", {"code": 4}, "model", ["v(xcore.gate)"])
    assert "wrdata pa_code4.dat v(out) idrain v(xcore.gate)" in path.read_text().splitlines()
