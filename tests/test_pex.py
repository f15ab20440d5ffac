import pytest

from pintail import pex

NETLIST = """* cell, extracted by Magic
.subckt cell in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.4 ps=2.8 w=2.5 l=0.25
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.3 ps=2.6 w=2.5 l=0.25
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.4 ps=2.8 w=2.5 l=0.5
X3 vdd mid vss sky130_fd_pr__res_high_po_0p35 l=19.3
X4 mid out vss sky130_fd_pr__res_high_po_1p41 l=1.07k
C0 in vss 1.2e-14
.ends
"""


def lines(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C"))]


def test_resistors_written_back_with_width():
    text, count = pex.convert(NETLIST)
    assert count == 2
    assert "X3 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=19.3" in lines(text)
    assert "X4 mid out vss sky130_fd_pr__res_high_po w=1.41 l=1.07k" in lines(text)
    assert "C0 in vss 1.2e-14" in lines(text)
    assert len(lines(text)) == len(lines(NETLIST))


def test_fingers_merge_with_flipped_junctions():
    text, _ = pex.convert(NETLIST, merge=True)
    merged = [line for line in lines(text) if "l=0.25" in line]
    assert len(merged) == 1
    words = dict(word.split("=") for word in merged[0].split()[6:])
    assert merged[0].split()[1:4] == ["out", "in", "vss"]
    assert float(words["w"]) == pytest.approx(5.0)
    assert words["nf"] == "2"
    # the flipped finger's drain is on vss, so its ad counts as source area
    assert float(words["ad"]) == pytest.approx(0.6)
    assert float(words["as"]) == pytest.approx(0.8)
    assert any("l=0.5" in line and "nf=1" in line for line in lines(text))
    assert not any(" m=" in line for line in lines(text))


def test_width_against_model_fails():
    bad = NETLIST.replace("res_high_po_0p35 l=19.3", "res_high_po_0p35 w=0.69 l=19.3")
    with pytest.raises(pex.NetlistError):
        pex.convert(bad)


def test_truncated_or_garbled_fails():
    with pytest.raises(pex.NetlistError):
        pex.convert(NETLIST.replace(".ends\n", ""))
    with pytest.raises(pex.NetlistError):
        pex.convert(NETLIST.replace("w=2.5 l=0.25", "w=2.5x l=0.25", 1), merge=True)


def test_main_leaves_no_output_on_failure(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    target = tmp_path / "out" / "cell.spice"
    source.write_text(NETLIST.replace(".ends\n", ""))
    assert pex.main([str(source), str(target)]) == 1
    assert not target.exists()
    assert "cut off" in capsys.readouterr().err
    source.write_text(NETLIST)
    assert pex.main([str(source), str(target), "--merge"]) == 0
    assert target.is_file()
