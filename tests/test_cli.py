"""lean-trace devices command"""

import numpy as np
import pandas as pd
import pytest

from leantrace import cli, consistency
from leantrace.devices import cards, model

SELECTION = ["--device", "pfet_01v8_lvt", "--process", "tt", "--temp", "27", "--temp", "150", "--temp", "85"]


@pytest.fixture(scope="module")
def shared_build(tmp_path_factory):
    # one build folder, so the second run reads the first one's decks
    folder = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LEANTRACE_BUILD", str(folder))
        yield folder


@pytest.fixture(scope="module")
def selection_run(shared_build, tmp_path_factory):
    out = tmp_path_factory.mktemp("out")
    print("running lean-trace devices on pfet_01v8_lvt at tt, 27, 150 and 85 C")
    status = cli.main(["devices", *SELECTION, "--jobs", "2", "--out", str(out)])
    return status, out


def test_devices_writes_outputs(selection_run):
    status, out = selection_run
    assert status == 0

    # table rows at the judged fit temperatures, with the card beside them
    frame = pd.read_csv(out / "devices" / "pfet_01v8_lvt_tt.csv")
    print(frame[["temp_c", "vth0_v", "alpha", "id0_ua_per_um", "lambda_per_v", "current_error_pct"]])
    assert sorted(frame["temp_c"]) == [27, 150]
    for column in ("device", "process", "temp_c", "w_um", "l_um", "vdd_v", "vth0_v", "alpha",
                   "id0_ua_per_um", "lambda_per_v", "ioff_na_per_um", "current_error_pct",
                   "quarter_current_error_pct", "curve_current_error_pct", "ioff_error_decades",
                   "held_out_points", "curve_points", *model.names()):
        assert column in frame.columns
    assert (frame["current_error_pct"] <= 5).all() and (frame["ioff_error_decades"] <= 0.15).all()
    assert (frame["current_error_pct"] == frame[["quarter_current_error_pct", "curve_current_error_pct"]].max(axis=1)).all()

    # the card read back from the CSV gives the row's own figures
    found = cards.CardSet.from_csvs(out / "devices")
    card = found.lookup("pfet_01v8_lvt", "tt", 27, 1.0)
    row = frame[frame["temp_c"] == 27].iloc[0]
    ioff = float(card.current(0.0, 1.8, 0.0, 27)[()]) / 1.0 * 1e9
    print(f"card IOFF {ioff:.6g} nA/um, row {row['ioff_card_na_per_um']:.6g} nA/um")
    assert ioff == pytest.approx(row["ioff_card_na_per_um"], rel=1e-6)
    assert np.log10(ioff / row["ioff_na_per_um"]) == pytest.approx(0.0, abs=row["ioff_error_decades"] + 1e-6)

    # histogram and report
    assert (out / "devices" / "pfet_01v8_lvt_error_histogram.png").stat().st_size > 1000
    report = (out / "device_table.md").read_text()
    assert "lean-trace devices --device pfet_01v8_lvt" in report and "seed 1481" in report
    assert "extrapolated" in report and "GIDL" in report
    assert "## The law at temperatures no fit sees" in report and "| pfet_01v8_lvt | 1 | tt | 85 |" in report
    rows = consistency.table_rows(out / "device_table.md")
    assert sorted(rows) == [("pfet_01v8_lvt", "tt", "150"), ("pfet_01v8_lvt", "tt", "27")]


def test_another_seed_writes_apart_and_names_itself(selection_run, tmp_path, capsys):
    out = tmp_path / "seed"
    print("running the same selection with held-out seed 7")
    status = cli.main(["devices", *SELECTION, "--jobs", "2", "--held-out-seed", "7", "--out", str(out)])
    progress = capsys.readouterr().err
    assert status == 0, progress
    assert "held-out seed 7" in progress and "fitted in" in progress
    report = (out / "device_table.md").read_text()
    assert "drawn with seed 7" in report
    first = pd.read_csv(selection_run[1] / "devices" / "pfet_01v8_lvt_tt.csv")
    second = pd.read_csv(out / "devices" / "pfet_01v8_lvt_tt.csv")
    print(f"quarter errors at 27 C: seed 1481 {first['quarter_current_error_pct'][0]:.3f}%, "
          f"seed 7 {second['quarter_current_error_pct'][0]:.3f}%")
    assert first["vt0"][0] != second["vt0"][0]


def test_second_run_reads_the_cache(selection_run, tmp_path, capsys):
    status = cli.main(["devices", *SELECTION, "--jobs", "2", "--out", str(tmp_path / "again")])
    progress = capsys.readouterr().err
    assert status == 0, progress
    print(progress.splitlines()[-1])
    assert "from the cache" in progress and "fitted in" not in progress
    assert progress.count(" cached") == 5


def test_devices_refuses_unknown_names(build, capsys):
    assert cli.main(["devices", "--device", "nokit"]) == 2
    assert "unknown device 'nokit'" in capsys.readouterr().err
    assert cli.main(["devices", "--process", "nokit"]) == 2
    assert cli.main(["devices", "--temp", "200"]) == 2
    assert "outside the cards' -40 to 150 C" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["devices", "--sample", "ci", "--device", "nfet_01v8"])


def test_devices_without_a_kit_exits_with_one_line(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["devices", "--device", "nfet_01v8", "--process", "tt", "--temp", "27"]) == 2
    message = capsys.readouterr().err.strip()
    print(message)
    assert message.startswith("lean-trace: ") and "Traceback" not in message


# every list option of every subcommand, with the value each must give
LIST_OPTIONS = [
    ("devices", "--device", ["nfet_01v8", "pfet_01v8_hvt"], "device"),
    ("devices", "--process", ["tt", "ff"], "process"),
    ("devices", "--temp", ["27", "150"], "temp"),
    ("ring", "--process", ["ss", "ff"], "process"),
    ("ring", "--vdd", ["1.2", "1.95"], "vdd"),
    ("ring", "--temp", ["-40", "125"], "temp"),
    ("wires", "--tree", ["line20", "branch3"], "tree"),
    ("wires", "--length", ["650", "1500"], "length"),
    ("domino", "--fan-in", ["4", "32"], "fan_in"),
    ("domino", "--pulldown", ["nfet_01v8", "nfet_01v8_lvt"], "pulldown"),
]


@pytest.mark.parametrize("command, flag, values, attribute", LIST_OPTIONS)
def test_list_option_takes_several_values(command, flag, values, attribute):
    parser = cli.build_parser()
    kind = type(getattr(parser.parse_args([command, flag, values[0]]), attribute)[0])

    # several values after one flag, and the flag given again
    together = getattr(parser.parse_args([command, flag, *values]), attribute)
    repeated = getattr(parser.parse_args([command, flag, values[0], flag, values[1]]), attribute)
    print(f"{command} {flag} {' '.join(values)} gives {together}")
    assert together == repeated == [kind(value) for value in values]


def test_list_option_needs_a_value():
    with pytest.raises(SystemExit):
        cli.build_parser().parse_args(["wires", "--length"])
    with pytest.raises(SystemExit):
        cli.build_parser().parse_args(["wires", "--length", "650", "abc"])


def test_keeper_refuses_bad_options_and_a_missing_kit(build, tmp_path, monkeypatch, capsys):
    for argv in (["keeper", "--jobs", "0"], ["keeper", "--sample", "all"]):
        with pytest.raises(SystemExit):
            cli.main(argv)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["keeper", "--sample", "ci", "--out", str(tmp_path)]) == 2
    message = capsys.readouterr().err.strip().splitlines()[-1]
    print(message)
    assert message.startswith("lean-trace: ") and not (tmp_path / "keeper.md").exists()
