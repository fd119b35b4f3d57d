"""lean-trace command on the CI sample"""

import pandas as pd
import pytest

from leantrace import cli, consistency
from leantrace.devices import cards, catalog, model


def test_devices_sample_writes_outputs(build, tmp_path, capsys):
    out = tmp_path / "ci"
    print("running lean-trace devices --sample ci")
    status = cli.main(["devices", "--sample", "ci", "--jobs", "2", "--out", str(out)])
    progress = capsys.readouterr().err
    assert status == 0, progress
    assert "[15/15]" in progress

    # tables
    csvs = sorted((out / "devices").glob("*_*.csv"))
    assert [p.name for p in csvs] == sorted(f"{device}_{process}.csv" for device in catalog.DEVICES
                                            for process in ("ff", "ss", "tt"))
    frame = pd.read_csv(out / "devices" / "nfet_01v8_tt.csv")
    for column in ("device", "process", "temp_c", "w_um", "l_um", "vdd_v", "vth0_v", "alpha",
                   "id0_ua_per_um", "lambda_per_v", "ioff_na_per_um", "current_error_pct",
                   "ioff_error_decades", "held_out_points"):
        assert column in frame.columns
    assert (frame["current_error_pct"] <= 5).all() and (frame["ioff_error_decades"] <= 0.15).all()

    # cards read back from the CSVs meet ID0 at the reference bias
    found = cards.CardSet.from_csvs(out / "devices")
    card = found.lookup("nfet_01v8", "tt", 27, 1.0)
    row = frame[frame["temp_c"] == 27].iloc[0]
    assert float(model.current(card, 1.8, 1.8, 0.0, 27)[()]) == pytest.approx(row["id0_ua_per_um"] * 1e-6, rel=1e-5)

    # histograms and report
    for device in catalog.DEVICES:
        assert (out / "devices" / f"{device}_error_histogram.png").stat().st_size > 1000
    report = (out / "device_table.md").read_text()
    assert "lean-trace devices --sample ci" in report
    assert "extrapolated" in report and "GIDL" in report
    rows = consistency.table_rows(out / "device_table.md")
    assert sorted(rows) == sorted((device, process, temp) for device in catalog.DEVICES
                                  for process, temp in (("tt", "27"), ("ss", "150"), ("ff", "-40")))


def test_devices_refuses_unknown_names(build, capsys):
    assert cli.main(["devices", "--device", "nokit"]) == 2
    assert "unknown device 'nokit'" in capsys.readouterr().err
    assert cli.main(["devices", "--process", "nokit"]) == 2
    assert cli.main(["devices", "--temp", "200"]) == 2
    with pytest.raises(SystemExit):
        cli.main(["devices", "--sample", "ci", "--device", "nfet_01v8"])
