"""Ground wire limits from the package sweep."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ground_sweep  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
MU = ["package_stability"]
GAIN = ["package_gain"]


def write_values(path, points, sweep="lvss", corner="tt"):
    """Write a values.csv with mu and gain at each (inductance, mu, gain) point, in that order."""
    lines = [HEADER]
    for wire, mu, gain in points:
        where = f"{corner} lsupply=1n {sweep}={wire}"
        lines.append(f"package_stability,{where},{mu},,schematic\n")
        lines.append(f"package_gain,{where},{gain},dB,schematic\n")
    path.write_text("".join(lines))
    return path


def only_limit(path, sweep="lvss", mu_rows=MU, gain_rows=GAIN):
    results = ground_sweep.limits(ground_sweep.read_values(path), sweep, mu_rows, gain_rows)
    assert len(results) == 1
    return results[0]


def failing_rows(limit):
    return [record.row for record in limit.failures]


# SPICE values

def test_spice_values_take_their_suffix():
    assert ground_sweep.spice_value("0.25n") == pytest.approx(0.25e-9)
    assert ground_sweep.spice_value("3N") == pytest.approx(3e-9)
    assert ground_sweep.spice_value("1meg") == pytest.approx(1e6)
    assert ground_sweep.spice_value("0.0") == 0.0
    assert ground_sweep.spice_value("0.3n") == ground_sweep.spice_value("3e-10")


@pytest.mark.parametrize("text", ["0.25x", "n", "", "nan", "inf"])
def test_unreadable_spice_value_fails(text):
    with pytest.raises(ground_sweep.SweepError):
        ground_sweep.spice_value(text)


# recorded sweep

def test_recorded_sweep_gives_its_limits(capsys):
    # vss swept with vss_deg at 0.25 nH, where mu misses first and the S11 rows are ignored
    path = CASES / "ground_sweep" / "values.csv"
    wires = "0.3n,0.35n,0.4n,0.45n,0.5n"
    assert ground_sweep.main([str(path), "--pin", "vss", "--sweep", "lvss",
                              "--corners", "tt,ss_cold", "--wires", wires]) == 0
    printed = capsys.readouterr().out.splitlines()
    tt = next(line for line in printed if line.startswith("tt "))
    ss_cold = next(line for line in printed if line.startswith("ss_cold "))
    assert tt.split()[2:6] == ["0.35", "nH", "0.4", "nH"]
    assert tt.endswith("package_stability 0.996669")
    assert ss_cold.split()[2:6] == ["0.4", "nH", "0.45", "nH"]
    assert ss_cold.endswith("package_stability 0.994148")


# which figure sets the limit

@pytest.mark.parametrize("records, row", [
    ([("0.2n", 1.0002, 13.1), ("0.4n", 0.98, 12.6), ("0.6n", 0.9, 11.8)], "package_stability"),
    ([("0.2n", 1.0002, 12.4), ("0.4n", 1.0002, 11.9), ("0.6n", 0.9, 11.2)], "package_gain"),
])
def test_the_figure_that_fails_first_sets_the_limit(tmp_path, records, row):
    limit = only_limit(write_values(tmp_path / "values.csv", records))
    assert (limit.largest, limit.beyond) == (pytest.approx(0.2e-9), pytest.approx(0.4e-9))
    assert failing_rows(limit) == [row]


def test_both_figures_are_named_where_both_fail(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0.2n", 1.0002, 12.4), ("0.4n", 0.99, 11.9)])
    assert failing_rows(only_limit(path)) == ["package_gain", "package_stability"]


def two_mode_values(path, differential, common):
    lines = [HEADER]
    for wire, dm, cm in zip(["0.25n", "0.5n", "1n"], differential, common):
        where = f"tt lcm={wire} lsupply=1n lvss=0.25n tied=0"
        lines.append(f"package_stability,{where},{dm},,schematic\n")
        lines.append(f"package_cm_stability,{where},{cm},,schematic\n")
        lines.append(f"package_gain,{where},15.0,dB,schematic\n")
    path.write_text("".join(lines))
    return path


def test_common_mode_sets_the_limit_when_it_fails_first(tmp_path):
    path = two_mode_values(tmp_path / "values.csv", [1.0002, 1.0002, 0.99], [1.0002, 0.98, 0.9])
    limit = only_limit(path, "lcm", ["package_stability", "package_cm_stability"])
    assert limit.condition == "tt lsupply=1n lvss=0.25n tied=0"
    assert limit.largest == pytest.approx(0.25e-9)
    assert failing_rows(limit) == ["package_cm_stability"]


def test_differential_mode_sets_the_limit_when_it_fails_first(tmp_path):
    path = two_mode_values(tmp_path / "values.csv", [1.0002, 0.98, 0.9], [1.0002, 1.0002, 0.99])
    limit = only_limit(path, "lcm", ["package_stability", "package_cm_stability"])
    assert limit.largest == pytest.approx(0.25e-9)
    assert failing_rows(limit) == ["package_stability"]


# order and shape of the sweep

@pytest.mark.parametrize("reverse", [False, True])
def test_file_order_does_not_move_the_limit(tmp_path, reverse):
    points = [("0", 1.0002, 13.0), ("0.25n", 1.0002, 12.8), ("0.5n", 0.97, 12.5),
              ("1n", -0.7, 12.1)]
    path = write_values(tmp_path / "values.csv", points[::-1] if reverse else points)
    limit = only_limit(path)
    assert (limit.largest, limit.beyond) == (pytest.approx(0.25e-9), pytest.approx(0.5e-9))


def test_limit_stops_at_the_first_failure_when_a_longer_wire_passes_again(tmp_path):
    path = write_values(tmp_path / "values.csv",
                        [("0.25n", 1.0002, 13.0), ("0.5n", 0.99, 12.9), ("1n", 1.0002, 12.5)])
    limit = only_limit(path)
    assert (limit.largest, limit.beyond) == (pytest.approx(0.25e-9), pytest.approx(0.5e-9))
    assert limit.passes_again == [pytest.approx(1e-9)]


def test_failure_at_the_shortest_wire_leaves_no_limit(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0", 1.0002, 11.5), ("0.5n", 1.0002, 11.0)])
    limit = only_limit(path)
    assert limit.largest is None and limit.beyond == 0.0


def test_sweep_that_never_fails_holds_to_its_longest_wire(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0", 1.0002, 14.0), ("3n", 1.0001, 12.0)])
    limit = only_limit(path)
    assert limit.largest == pytest.approx(3e-9) and limit.beyond is None


def test_mu_of_exactly_one_fails_and_gain_of_exactly_twelve_holds(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0", 1.0002, 12.0), ("0.5n", 1.0, 13.0)])
    limit = only_limit(path)
    assert limit.largest == 0.0 and failing_rows(limit) == ["package_stability"]


def test_corners_are_limited_apart(tmp_path):
    first = write_values(tmp_path / "tt.csv", [("0.2n", 1.0002, 13.0), ("0.4n", 0.99, 12.8)])
    second = write_values(tmp_path / "ff.csv", [("0.2n", 0.99, 13.0), ("0.4n", 0.98, 12.8)],
                          corner="ff_cold")
    path = tmp_path / "values.csv"
    path.write_text(first.read_text() + "".join(second.read_text().splitlines(True)[1:]))
    results = ground_sweep.limits(ground_sweep.read_values(path), "lvss", MU, GAIN)
    assert [(limit.condition, limit.largest) for limit in results] == [
        ("tt lsupply=1n", pytest.approx(0.2e-9)), ("ff_cold lsupply=1n", None)]


# missing or garbled input

def run_main(path, *extra):
    return ground_sweep.main([str(path), "--pin", "vss", "--sweep", "lvss", *extra])


def test_missing_values_file_fails(tmp_path):
    assert run_main(tmp_path / "values.csv") == 1


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value\npackage_gain,tt lvss=0,13.0\n",
    HEADER + "package_gain,tt lvss=0,13.0,dB\n",
    HEADER + "package_gain,tt lvss=0,thirteen,dB,schematic\n",
    HEADER + "package_gain,tt lvss=0,nan,dB,schematic\n",
    HEADER + "package_gain,lvss=0,13.0,dB,schematic\n",
    HEADER + "package_gain,tt lvss,13.0,dB,schematic\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    assert run_main(path) == 1


def test_row_missing_at_one_wire_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0", 1.0002, 13.0), ("0.5n", 1.0002, 12.5)])
    lines = path.read_text().splitlines(True)
    dropped = "package_gain,tt lsupply=1n lvss=0.5n,"
    path.write_text("".join(line for line in lines if not line.startswith(dropped)))
    assert run_main(path) == 1


def test_row_that_was_not_swept_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0", 1.0002, 13.0)], sweep="lground")
    assert run_main(path) == 1


def test_row_named_but_absent_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0", 1.0002, 13.0)])
    assert run_main(path, "--mu", "package_cm_stability") == 1


def test_record_given_twice_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0.5n", 1.0002, 13.0), ("0.5n", 1.0002, 13.0)])
    assert run_main(path) == 1


def test_wire_or_corner_that_left_no_records_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("0", 1.0002, 13.0), ("0.5n", 1.0002, 12.5)])
    assert run_main(path, "--wires", "0,0.5n") == 0
    assert run_main(path, "--wires", "0,0.25n,0.5n") == 1
    assert run_main(path, "--corners", "tt") == 0
    assert run_main(path, "--corners", "tt,ff_cold") == 1
