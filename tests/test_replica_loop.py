import math

import numpy as np
import pytest

from pintail import replica_loop
from pintail.replica_loop import LoopError, open_loop

SCHEMATIC = """\
** sch_path: fbbias.sch
.subckt preamp in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1
.ends
.subckt fbbias in pre ibias vbp vdd vss vcp vcn
*.PININFO in:B pre:B
XMR2 xrep vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
+ mult=1 m=1
XMR1 xrep vrep vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=7.5 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
+ mult=1 m=1
XMR3 vrep vcp xrep vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1
XMR5 vrep vcn rload vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMP vss vrep vss vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
XMC xcas vrep xrep vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XCR vrep vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
.subckt shaper in out vdd vss
XMS out vrep vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
"""


def changed(before, after):
    pairs = list(zip(before.splitlines(), after.splitlines()))
    assert len(before.splitlines()) == len(after.splitlines())
    return [(old, new) for old, new in pairs if old != new]


# the netlist edit


def test_gate_moves_to_a_new_port_and_nothing_else():
    text, device = open_loop(SCHEMATIC)
    assert device == "XMR1"
    assert changed(SCHEMATIC, text) == [
        (".subckt fbbias in pre ibias vbp vdd vss vcp vcn",
         ".subckt fbbias in pre ibias vbp vdd vss vcp vcn replica_gate vrep"),
        ("XMR1 xrep vrep vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=7.5 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16",
         "XMR1 xrep replica_gate vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=7.5 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16"),
    ]


def test_extracted_device_with_source_and_drain_swapped():
    extracted = """\
.subckt fbbias in pre ibias vbp
+ vdd vss vcp vcn
C0 vrep vss 1.2f
X12 vss VREP xcas vss sky130_fd_pr__nfet_01v8 ad = 2.175 as=2.175 pd=16.74 ps=16.74 w=7.5 l=0.25 nf=3
X13 xcas vcn xrep vss sky130_fd_pr__nfet_01v8 ad = 2.175 as=2.175 pd=16.74 ps=16.74 w=7.5 l=0.5 nf=3
X14 vss vrep xcas vss sky130_fd_pr__pfet_01v8 w = 1 l = 1
X21 vrep vcp xrep vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 as=0.145 pd=1.58 ps=1.58 w=0.5 l=0.35 nf=1
.ends
"""
    text, device = open_loop(extracted)
    assert device == "X12"
    assert changed(extracted, text) == [
        ("+ vdd vss vcp vcn", "+ vdd vss vcp vcn replica_gate vrep"),
        ("X12 vss VREP xcas vss sky130_fd_pr__nfet_01v8 ad = 2.175 as=2.175 pd=16.74 ps=16.74 w=7.5 l=0.25 nf=3",
         "X12 vss replica_gate xcas vss sky130_fd_pr__nfet_01v8 ad = 2.175 as=2.175 pd=16.74 ps=16.74 w=7.5 l=0.25 nf=3"),
    ]


def test_no_candidate_fails():
    text = SCHEMATIC.replace("XMR1 xrep vrep vss vss", "XMR1 xrep vrep tail vss")
    with pytest.raises(LoopError, match=r"fbbias: 0 nfets with gate vrep .*\(none\), exactly one expected"):
        open_loop(text)


def test_two_candidates_fail():
    text = SCHEMATIC.replace("XMR5 vrep vcn rload vss", "XMR5 rload vrep vss vss")
    with pytest.raises(LoopError, match=r"fbbias: 2 nfets .*\(XMR1, XMR5\)"):
        open_loop(text)


def test_missing_subcircuit_fails():
    text = SCHEMATIC.replace(".subckt fbbias", ".subckt fbias")
    with pytest.raises(LoopError, match="no subcircuit fbbias"):
        open_loop(text)


def test_subcircuit_without_its_end_fails():
    text = SCHEMATIC.replace(".ends\n.subckt shaper", ".subckt shaper")
    with pytest.raises(LoopError, match="fbbias has no .ends"):
        open_loop(text)


def test_taken_port_name_fails():
    text = SCHEMATIC.replace("XMR3 vrep vcp xrep vdd", "XMR3 vrep vcp replica_gate vdd")
    with pytest.raises(LoopError, match="already has a net replica_gate"):
        open_loop(text)


def test_channel_wiring_opens_the_feedback_bias_only(tmp_path):
    wiring = replica_loop.channel_wiring()
    opened = [line for line in wiring if "loop_gate loop_drive" in line]
    assert opened == ["Xfbbias in pre ibias vbp vdd vss vcp vcn loop_rst loop_gate loop_drive fbbias"]
    assert len(wiring) == 6

    channel = tmp_path / "channel.spice"
    channel.write_text(".subckt channel in out vdd vss\nXbuffer sh out vdd vss buffer\n.ends channel\n")
    with pytest.raises(LoopError, match="0 instances of fbbias"):
        replica_loop.channel_wiring(channel)


# the loop gain from the record


def write_record(path, frequency, tv, ti, columns=None):
    """A record as the deck writes it, for a voltage ratio tv and a current ratio ti."""
    columns = columns or replica_loop.COLUMNS
    values = {"vg": np.ones_like(tv), "vd": -tv, "is": np.ones_like(ti), "ii": ti}
    rows = [" ".join(columns)]
    for index, f in enumerate(frequency):
        fields = [f"{f:.9e}"]
        for name in ("vg", "vd", "is", "ii"):
            fields += [f"{values[name][index].real:.12e}", f"{values[name][index].imag:.12e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


FREQUENCY = np.logspace(0, 10, 401)


def two_pole(frequency, first, second, crossover):
    """A loop gain with poles at first and second (Hz), scaled to cross one at crossover."""
    def shape(f):
        return 1 / ((1 + 1j * f / first) * (1 + 1j * f / second))
    return shape(np.asarray(frequency, float)) / abs(shape(crossover))


def injections(loop, share=0.3):
    """Middlebrook's two ratios for a loop gain and an impedance ratio at the break."""
    return loop * (1 + share) + share, loop * (1 + 1 / share) + 1 / share


def test_margin_and_crossover_of_a_known_loop(tmp_path):
    # poles at 0.1 Hz and at the crossover give 45 degrees
    loop = two_pole(FREQUENCY, 0.1, 1e6, 1e6)
    write_record(tmp_path / "loop.dat", FREQUENCY, *injections(loop))
    figures = replica_loop.figures(tmp_path / "loop.dat")
    assert figures["pm_replica_deg"] == pytest.approx(45.0, abs=0.3)
    assert figures["crossover_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["crossings"] == 1
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(loop[0])), abs=0.01)


def test_second_pole_above_the_crossover_gives_more_margin(tmp_path):
    loop = two_pole(FREQUENCY, 0.1, 4e6, 1e6)
    write_record(tmp_path / "loop.dat", FREQUENCY, *injections(loop, share=3.0))
    margin = 180 - 90 - math.degrees(math.atan(0.25))
    assert replica_loop.figures(tmp_path / "loop.dat")["pm_replica_deg"] == pytest.approx(margin, abs=0.3)


def test_current_ratio_counts_with_its_sign(tmp_path):
    loop = two_pole(FREQUENCY, 0.1, 1e6, 1e6)
    tv, ti = injections(loop)
    write_record(tmp_path / "loop.dat", FREQUENCY, tv, -ti)
    assert replica_loop.figures(tmp_path / "loop.dat")["pm_replica_deg"] != pytest.approx(45.0, abs=3)


def test_crossovers_of_a_known_magnitude():
    frequency = np.logspace(3, 9, 61)
    gain = 1e6 / frequency + 0j
    assert replica_loop.crossovers(frequency, gain) == pytest.approx([1e6], rel=1e-9)
    assert replica_loop.crossovers(frequency, 1e-6 * frequency + 0j) == []


def test_missing_record_fails(tmp_path):
    with pytest.raises(LoopError, match="missing"):
        replica_loop.figures(tmp_path / "loop.dat")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write_record(path, FREQUENCY, *injections(two_pole(FREQUENCY, 0.1, 1e6, 1e6)))
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 2)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(LoopError, match="not a number"):
        replica_loop.figures(path)


def test_nan_in_the_record_fails(tmp_path):
    path = tmp_path / "loop.dat"
    tv, ti = injections(two_pole(FREQUENCY, 0.1, 1e6, 1e6))
    tv[50] = complex(math.nan, 0)
    write_record(path, FREQUENCY, tv, ti)
    with pytest.raises(LoopError, match="nan"):
        replica_loop.figures(path)


def test_short_sweep_fails(tmp_path):
    frequency = np.logspace(0, 8, 321)
    write_record(tmp_path / "loop.dat", frequency, *injections(two_pole(frequency, 0.1, 1e6, 1e6)))
    with pytest.raises(LoopError, match="not 1 to 1e\\+10 Hz"):
        replica_loop.figures(tmp_path / "loop.dat")


def test_missing_column_fails(tmp_path):
    columns = replica_loop.COLUMNS[:-1] + ["ix_im"]
    write_record(tmp_path / "loop.dat", FREQUENCY, *injections(two_pole(FREQUENCY, 0.1, 1e6, 1e6)), columns)
    with pytest.raises(LoopError, match="no column ii_im"):
        replica_loop.figures(tmp_path / "loop.dat")


def test_loop_under_one_everywhere_fails(tmp_path):
    loop = 0.5 * two_pole(FREQUENCY, 1e3, 1e6, 1e3)
    write_record(tmp_path / "loop.dat", FREQUENCY, *injections(loop))
    with pytest.raises(LoopError, match="below one at the lowest frequency"):
        replica_loop.figures(tmp_path / "loop.dat")


# the command


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert replica_loop.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_without_the_feedback_bias_fails(monkeypatch, tmp_path, capsys):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(SCHEMATIC.replace(".subckt fbbias", ".subckt fbias"))
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert replica_loop.main() == 1
    assert "no subcircuit fbbias" in capsys.readouterr().err
    assert not (tmp_path / replica_loop.DECK).exists()
