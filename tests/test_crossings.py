import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("crossing_table", ROOT / "crossings" / "table.py")
table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(table)


def test_log_keeps_the_pinned_point_only(tmp_path):
    log = tmp_path / "slow.log"
    log.write_text(
        "signoff sim crossings/dibtank.toml wake --corner slow --at temp=-40 --at coil_scale=1 --samples 0\n"
        "wake slow coil_scale=1.25 temp=85.0: t_settle_ns=21.9\n"
        "wake slow coil_scale=1 temp=-40.0: t_settle_ns=9.5, t_fdiv_ns=20.1\n"
        "row wake_time, met on the schematic: 9.5 ns (at most 30) at slow\n"
        "exit 0\n")
    run = table.read_log(log, "wake", "slow")
    assert run["figures"] == {"t_settle_ns": 9.5, "t_fdiv_ns": 20.1}
    assert run["exit"] == 0


def test_log_without_pins_keeps_the_corner_itself(tmp_path):
    log = tmp_path / "slow.log"
    log.write_text(
        "signoff sim crossings/dibtank.toml span_high --corner slow --samples 0\n"
        "span_high slow vaon=1.89 vdd=1.89 temp=85: f_ghz=4.19\n"
        "span_high slow: f_ghz=4.25\n"
        "exit 0\n")
    assert table.read_log(log, "span_high", "slow")["figures"] == {"f_ghz": 4.25}
