import os
import shutil
import subprocess
import sys

import pytest

from wendra import ledger, model_bench
from wendra.measure import MeasurementError

TREE = os.path.join(os.path.dirname(__file__), "cases", "ledger", "run")
TICKS = os.sysconf("SC_CLK_TCK")


def rows_by_bench(rows):
    return {(row["configuration"], row["fault"], row["bench"]): row for row in rows}


def copy_tree(tmp_path):
    shutil.copytree(TREE, tmp_path / "run")
    return tmp_path / "run"


def test_sums_each_bench_of_each_configuration():
    rows, unread = ledger.ledger(TREE)
    assert unread == []
    found = rows_by_bench(rows)
    pce = found[("wendra", "", "pce")]
    assert pce["runs"] == 2
    assert pce["seconds"] == pytest.approx((30120 + 10000) / TICKS)
    assert pce["longest"] == pytest.approx(30120 / TICKS)
    assert found[("wendra", "", "model")]["seconds"] == pytest.approx(712.75)
    assert found[("crossings", "", "sense")]["seconds"] == pytest.approx(45000 / TICKS)


def test_fault_runs_count_apart_from_the_rows():
    found = rows_by_bench(ledger.ledger(TREE)[0])
    assert found[("wendra", "", "function")]["seconds"] == pytest.approx(5100 / TICKS)
    assert found[("wendra", "rect_gate_coupling_same_side", "function")]["seconds"] == pytest.approx(4800 / TICKS)


def test_benches_come_longest_first_whichever_way_they_are_named():
    # pce costs more than function in one configuration's rows, and the order is not alphabetical
    names = [row["bench"] for row in ledger.ledger(TREE)[0] if row["configuration"] == "wendra" and not row["fault"]]
    assert names == ["model", "pce", "function"]


def test_table_gives_the_totals(capsys):
    assert ledger.main(["ledger", TREE]) == 0
    out = capsys.readouterr().out
    assert f"| wendra | pce | 2 | {(30120 + 10000) / TICKS:.0f} |" in out
    total = (30120 + 10000 + 5100 + 4800) / TICKS + 712.75
    assert f"| wendra | 5 | {total:.0f} | 0 |" in out


def test_one_run_folder_of_signoff_sim_is_a_configuration():
    rows, _ = ledger.ledger(os.path.join(TREE, "crossings"))
    assert [(row["configuration"], row["bench"], row["runs"]) for row in rows] == [("crossings", "sense", 2)]


def test_a_run_without_its_record_is_reported_and_fails(tmp_path, capsys):
    tree = copy_tree(tmp_path)
    (tree / "wendra/spec/pce/tt/ngspice_stat").unlink()
    rows, unread = ledger.ledger(str(tree))
    pce = rows_by_bench(rows)[("wendra", "", "pce")]
    assert pce["unread"] == 1
    assert pce["seconds"] == pytest.approx(10000 / TICKS)
    assert len(unread) == 1 and unread[0][0].endswith(os.path.join("pce", "tt"))
    assert ledger.main(["ledger", str(tree)]) == 1
    out = capsys.readouterr().out
    assert "could not be read" in out
    assert f"| wendra | pce | 2 | at least {10000 / TICKS:.0f} | {10000 / TICKS:.0f} | 1 |" in out


def test_a_bench_with_no_run_read_is_not_shown_as_zero(tmp_path, capsys):
    tree = copy_tree(tmp_path)
    (tree / "wendra/spec/model/tt/cpu_rusage").unlink()
    assert ledger.main(["ledger", str(tree)]) == 1
    out = capsys.readouterr().out
    assert "| wendra | model | 1 | unread | unread | 1 |" in out
    assert "| wendra | 5 | at least" in out


@pytest.mark.parametrize("text, reason", [
    ("4242 (bash) S 4241 4240 4239 0 -1 4194304 6526 0 0 0 300 12 0 0\n", "not of ngspice"),
    ("4242 (ngspice) S 4241 4240\n", "too few"),
    ("4242 (ngspice) S 4241 4240 4239 0 -1 4194304 6526 0 0 0 3x0 12 0 0\n", "invalid literal"),
    ("", "not a process's stat line"),
])
def test_a_foreign_or_garbled_stat_line_is_unread(tmp_path, text, reason):
    tree = copy_tree(tmp_path)
    (tree / "wendra/spec/function/tt/ngspice_stat").write_text(text)
    _, unread = ledger.ledger(str(tree))
    assert len(unread) == 1
    assert reason in unread[0][1]


@pytest.mark.parametrize("text", ["children_s = 700.5\n", "children_s = 700.5\nown_s = lots\n",
                                  "children_s = -1\nown_s = 2\n"])
def test_a_command_record_that_lacks_a_time_is_unread(tmp_path, text):
    tree = copy_tree(tmp_path)
    (tree / "wendra/spec/model/tt/cpu_rusage").write_text(text)
    _, unread = ledger.ledger(str(tree))
    assert len(unread) == 1


def test_a_folder_that_is_neither_kind_of_run_is_unread(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "wendra/spec/function/tt/run.log.cmd").unlink()
    _, unread = ledger.ledger(str(tree))
    assert "neither" in unread[0][1]


def test_a_configuration_without_runs_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "wendra_macro" / "drc").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no bench runs"):
        ledger.ledger(str(tree))
    assert ledger.main(["ledger", str(tree)]) == 1


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ledger.ledger(str(tmp_path / "absent"))
    with pytest.raises(MeasurementError):
        ledger.ledger(str(tmp_path))


def test_the_model_bench_record_reads_back(tmp_path, monkeypatch):
    # a child that spins for a moment, so that the children's time is not zero
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    model_bench.record_cpu()
    (tmp_path / "command.log.cmd").write_text("cd . && python3 -m wendra.model_bench\n")
    seconds = ledger.run_seconds(str(tmp_path))
    figures = dict(line.split(" = ") for line in (tmp_path / "cpu_rusage").read_text().splitlines())
    assert float(figures["children_s"]) > 0
    assert seconds == pytest.approx(float(figures["children_s"]) + float(figures["own_s"]), abs=2e-3)
