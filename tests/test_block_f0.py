import tomllib
from pathlib import Path

import pytest

from pielo import block_f0
from pielo.runfiles import MeasurementError


# the command outside signoff
@pytest.mark.parametrize("bench", list(block_f0.BLOCKS))
def test_outside_signoff_the_bench_fails(bench, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert block_f0.main([bench]) == 1
    assert "f0_mhz" not in capsys.readouterr().out


def test_unknown_bench_fails(capsys):
    assert block_f0.main(["bq3_f0"]) == 1
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("bench", list(block_f0.BLOCKS))
def test_missing_sweep_file_fails(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(block_f0, "run_deck", lambda *args: tmp_path)
    with pytest.raises(MeasurementError, match=block_f0.BLOCKS[bench][1]):
        block_f0.pole_frequency(bench, tmp_path, None, 0b1000, 27.0, 1.8)


# each configuration's bench runs this module with its own name
@pytest.mark.parametrize("config, bench", [("pielo_lp_bq1", "bq1_f0"), ("pielo_lp_bq2", "bq2_f0"), ("pielo_ap", "ap_f0")])
def test_configurations_name_their_bench(config, bench):
    text = (Path(__file__).parent.parent / "signoff" / f"{config}.toml").read_text()
    (entry,) = [b for b in tomllib.loads(text)["bench"] if b["name"] == bench]
    assert entry["command"] == f"python3 -m pielo.block_f0 {bench}"
