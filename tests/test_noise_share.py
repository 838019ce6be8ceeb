import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_share  # noqa: E402
from figures import MeasureError  # noqa: E402

LOG = """z_ohm = 2000
vn_uv = 500
onoise_total = 5.0e-04
onoise_total.m.x1.xloop.xb2.msky130_fd_pr__nfet_01v8 = 3.0e-05
onoise_total.m.x1.xloop.xb2.msky130_fd_pr__nfet_01v8.id = 2.9e-05
onoise_total.m.x1.xin.xmsp.msky130_fd_pr__nfet_01v8 = 4.0e-05
onoise_total.m.x1.xin.xm1a.msky130_fd_pr__nfet_01v8 = 2.0e-04
onoise_total.m.x1.xpost.xm1.msky130_fd_pr__nfet_01v8 = 1.0e-04
"""


def test_loop_devices_add_in_power(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    result = noise_share.measure(log)
    # 30 and 40 uV add to 50 uV, which is 25 nA through 2 kohm and 1 percent of 500 uV in power
    assert result["loop_noise_na"] == pytest.approx(25.0)
    assert result["loop_share_pct"] == pytest.approx(1.0)


def test_signal_path_devices_are_not_counted(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("x1.xin.xmsp", "x1.xin.xm2a"))
    assert noise_share.measure(log)["loop_noise_na"] == pytest.approx(15.0)


def test_missing_summary_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("z_ohm = 2000\nvn_uv = 500\n")
    with pytest.raises(MeasureError, match="no per-device noise summary"):
        noise_share.measure(log)


def test_summary_without_loop_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("xloop", "xpost").replace("xin.xmsp", "xin.xm2a"))
    with pytest.raises(MeasureError, match="no device of the offset loop"):
        noise_share.measure(log)


def test_garbled_value_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("= 3.0e-05\n", "= 3.0e-0x\n", 1))
    assert noise_share.main(["--log", str(log)]) == 1
    assert capsys.readouterr().out.startswith("error:")
