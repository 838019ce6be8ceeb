import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_share  # noqa: E402
from figures import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise_share"

# worked by hand from the case summaries: 2 kohm at 10 MHz, 1 kohm at 100 MHz, 500 uV in all
EXPECTED = {
    "loop_noise_na": 25.0,
    "loop_share_pct": 1.0,
    "sinks_noise_na": 50.0,
    "sinks_share_pct": 4.0,
    "loop_sinks_noise_na": 55.9017,
    "loop_sinks_share_pct": 5.0,
    "resistor_share_pct": 38.64,
    "loop_density_pa": 3.53553,
    "sinks_density_pa": 14.1421,
    "loop_sinks_density_pa": 14.5774,
    "loop_sinks_share_100m_pct": 4.25,
    "resistor_share_100m_pct": 51.16,
}


def copy_case(tmp_path, netlist="schematic", edit_netlist=None, edit_summary=None, edit_deck=None):
    """The case files in a folder of their own, each optionally edited."""
    files = {
        "run.log": (CASES / f"{netlist}_summary.txt").read_text(),
        "cells.spice": (CASES / f"{netlist}.spice").read_text(),
        "run.sp": (CASES / "deck.sp").read_text(),
    }
    for name, edit in (("cells.spice", edit_netlist), ("run.log", edit_summary), ("run.sp", edit_deck)):
        if edit:
            files[name] = edit(files[name])
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return tmp_path / "run.log", [tmp_path / "run.sp", tmp_path / "cells.spice"]


def run(tmp_path, **edits):
    log, netlists = copy_case(tmp_path, **edits)
    return noise_share.measure(log, netlists)


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_known_shares(tmp_path, netlist):
    # the extracted core has renumbered devices, a sink with drain and source swapped,
    # one sink in two fingers, one degeneration resistor in two segments and dummies
    result = run(tmp_path, netlist=netlist)
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, rel=1e-4), name


def test_renumbered_loop_is_found(tmp_path):
    # the drawn loop comes from a flat extraction too, with Magic's device names
    result = run(tmp_path, netlist="extracted",
                 edit_netlist=lambda text: text.replace("xb2 vref", "X12 vref").replace("xr3 vdd", "X7 vdd"),
                 edit_summary=lambda text: text.replace("xloop.xb2.", "xloop.x12.").replace("xloop.xr3.", "xloop.x7."))
    for name in ("loop_noise_na", "loop_share_pct", "loop_density_pa", "loop_sinks_noise_na"):
        assert result[name] == pytest.approx(EXPECTED[name], rel=1e-4), name


def test_resistor_lines_are_counted(tmp_path):
    # dropping the rhead lines of the sink resistor must lower the sinks' share
    result = run(tmp_path, edit_summary=lambda text: text.replace(
        "onoise_total_r.x1.xin.xrsp.x0.rhead = 3.0000000000e-05", "onoise_total_r.x1.xin.xrsp.x0.rhead = 0"))
    assert result["sinks_share_pct"] == pytest.approx(3.64, rel=1e-4)


def test_sinks_found_by_connection_not_name(tmp_path):
    # a pair device renamed xmsp must not be taken for a sink
    result = run(tmp_path, edit_netlist=lambda text: text.replace("xm1a o1n", "xmsq o1n"),
                 edit_summary=lambda text: text.replace("xin.xm1a", "xin.xmsq"))
    assert result["sinks_noise_na"] == pytest.approx(50.0, rel=1e-4)


def test_missing_loop_cell_fails(tmp_path):
    with pytest.raises(MeasureError, match="holds no offset_loop"):
        run(tmp_path, edit_deck=lambda text: text.replace("xloop outp outn snkp snkn vdd vss offset_loop\n", ""))


def test_loop_missing_from_summary_fails(tmp_path):
    def drop_loop(text):
        return "\n".join(line for line in text.splitlines() if "xloop" not in line)
    with pytest.raises(MeasureError, match="no device of the offset loop"):
        run(tmp_path, edit_summary=drop_loop)


def test_missing_sink_fails(tmp_path):
    with pytest.raises(MeasureError, match="no sink found.*snkn"):
        run(tmp_path, edit_netlist=lambda text: text.replace("inn snkn sinkn", "inn vbn sinkn"))


def test_sink_without_resistor_fails(tmp_path):
    with pytest.raises(MeasureError, match="snkp has no resistor"):
        run(tmp_path, edit_netlist=lambda text: text.replace("xrsp sinkp vss", "xrsp sinkq vss"))


def test_sink_missing_from_summary_fails(tmp_path):
    def drop_sink(text):
        return "\n".join(line for line in text.splitlines() if "xmsp" not in line)
    with pytest.raises(MeasureError, match="sinks: x1.xin.xmsp not in the integrated summary"):
        run(tmp_path, edit_summary=drop_sink)


def test_missing_netlist_fails(tmp_path):
    log, netlists = copy_case(tmp_path)
    netlists[1].unlink()
    with pytest.raises(MeasureError, match="no netlist"):
        noise_share.measure(log, netlists)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="offset_loop inside .subckt tia_post"):
        run(tmp_path, edit_netlist=lambda text: text.replace(".ends tia_post", ""))
    with pytest.raises(MeasureError, match="offset_loop has no .ends"):
        run(tmp_path, edit_netlist=lambda text: text.replace(".ends offset_loop", ""))


def test_missing_spot_summary_fails(tmp_path):
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        run(tmp_path, edit_summary=lambda text: text.replace("onoise_spectrum", "onoise_spectrux"))


def test_lost_summary_lines_fail(tmp_path):
    # the pair's line carries a third of the total power
    with pytest.raises(MeasureError, match="items give 64.0%"):
        run(tmp_path, edit_summary=lambda text: text.replace("onoise_total.m.x1.xin.xm1a", "onoise_totax.m.x1.xin.xm1a"))


def test_garbled_value_fails(tmp_path, capsys):
    log, netlists = copy_case(tmp_path, edit_summary=lambda text: text.replace("= 3.0000000000e-05\n", "= 3.0e-0x\n", 1))
    arguments = ["--log", str(log)] + [word for path in netlists for word in ("--netlist", str(path))]
    assert noise_share.main(arguments) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_missing_log_fails(tmp_path, capsys):
    log, netlists = copy_case(tmp_path)
    log.unlink()
    arguments = ["--log", str(log)] + [word for path in netlists for word in ("--netlist", str(path))]
    assert noise_share.main(arguments) == 1
    assert "no log file" in capsys.readouterr().out
