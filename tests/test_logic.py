import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_good_bench_output():
    found = logic.parse_bench(case("logic_bench_good.txt"))
    assert found["failures"] == 0
    assert found["cycles"] == 11895
    assert found["frames"] == 1023


def test_one_mismatch_counts_one_failure():
    assert logic.parse_bench(case("logic_bench_one_mismatch.txt"))["failures"] == 1


def test_failures_short_by_one_fails():
    with pytest.raises(logic.LogicError, match="not mismatches plus uncovered"):
        logic.parse_bench(case("logic_bench_miscounted.txt"))


@pytest.mark.parametrize("name, reason", [("logic_bench_garbled.txt", "unreadable line"),
                                          ("logic_bench_cut.txt", "no line for mismatches, uncovered, failures"),
                                          ("logic_bench_empty.txt", "nothing was checked")])
def test_bad_bench_output_fails(name, reason):
    with pytest.raises(logic.LogicError, match=reason):
        logic.parse_bench(case(name))


def test_uncovered_bin_must_be_listed():
    text = case("logic_bench_good.txt").replace("uncovered = 0", "uncovered = 1").replace("failures = 0", "failures = 1")
    with pytest.raises(logic.LogicError, match="0 bins are listed"):
        logic.parse_bench(text)
    assert logic.parse_bench("uncovered back_to_back\n" + text)["failures"] == 1


def test_count_printed_twice_fails():
    text = case("logic_bench_good.txt")
    with pytest.raises(logic.LogicError, match="printed twice"):
        logic.parse_bench(text + "failures = 0\n")


def test_reset_outputs():
    assert logic.parse_reset(case("logic_reset_good.txt"))["unknown_outputs"] == 0
    found = logic.parse_reset(case("logic_reset_unknown.txt"))
    assert found["unknown_outputs"] == 2
    assert found["unknown"] == ["trim_sw[7]", "trim_sw[6]"]


def test_reset_count_short_by_one_fails():
    with pytest.raises(logic.LogicError, match="2 outputs are listed"):
        logic.parse_reset(case("logic_reset_miscounted.txt"))


def test_reset_without_its_count_fails():
    with pytest.raises(logic.LogicError, match="unknown_outputs"):
        logic.parse_reset("reset_checks = 69\n")


# simulations

def copy_rtl(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder


def reset_test(root, folder):
    sources = [root / logic.RESET, root / logic.RTL]
    return logic.parse_reset(logic.simulate(folder, "rtl_reset", "tb_ctrl_reset", sources, logic.cell_models()))


def test_register_without_reset_leaves_unknown_outputs(tmp_path):
    root = copy_rtl(tmp_path / "project")
    assert reset_test(root, tmp_path)["unknown_outputs"] == 0
    patch = CASES / "trim_without_reset.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=root, check=True)
    found = reset_test(root, tmp_path)
    assert found["unknown_outputs"] == 8
    assert all(name.startswith("trim_sw") for name in found["unknown"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    root = copy_rtl(tmp_path / "project")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog is not installed"):
        reset_test(root, tmp_path)


def test_compile_error_fails(tmp_path):
    root = copy_rtl(tmp_path / "project")
    design = root / logic.RTL
    design.write_text(design.read_text().replace("endmodule", ""))
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        reset_test(root, tmp_path)


def test_bench_without_netlist_prints_no_figure(tmp_path, monkeypatch, capsys):
    root = copy_rtl(tmp_path / "project")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--root", str(root)]) == 1
    captured = capsys.readouterr()
    assert "make synth" in captured.err
    assert "failures" not in captured.out
