import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "logic_reset.sh"
SEQUENCER = ROOT / "rtl" / "swecyc_sequencer.sv"
CALIBRATOR = ROOT / "rtl" / "swecyc_calibrator.sv"
LOGIC = ROOT / "rtl" / "swecyc_logic.sv"
RADIX_RESET = "      radix <= 18'd131072;\n"
WEIGHT_RESET = "      weight <= rounded(X_HALF);\n"
# a temporary folder of its own, never a signoff run folder
ENVIRONMENT = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}


def run_reset_test(sequencer, folder, calibrator=CALIBRATOR, logic=LOGIC, runner=RUNNER):
    return subprocess.run(["bash", str(runner), str(sequencer), str(calibrator), str(logic)], cwd=folder,
                          capture_output=True, text=True, env=ENVIRONMENT, timeout=120)


def figure(result, name):
    found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    return int(found[0])


def test_logic_leaves_no_output_unknown(tmp_path):
    result = run_reset_test(SEQUENCER, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "unknown_outputs") == 0
    # 47 output bits of the sequencer and 21 of the calibrator at 68 instants: reset, release and 60 edges
    assert figure(result, "output_checks") == 68 * 68


def test_radix_without_reset_is_caught(tmp_path):
    text = SEQUENCER.read_text()
    assert text.count(RADIX_RESET) == 1
    planted = tmp_path / "swecyc_sequencer.sv"
    planted.write_text("// deliberate test bug: the radix register has no reset value\n"
                       + text.replace(RADIX_RESET, ""))
    result = run_reset_test(planted, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "unknown_outputs") == 18


def test_calibrator_weight_without_reset_is_caught(tmp_path):
    text = CALIBRATOR.read_text()
    assert text.count(WEIGHT_RESET) == 1
    planted = tmp_path / "swecyc_calibrator.sv"
    planted.write_text("// deliberate test bug: the weight port has no reset value\n"
                       + text.replace(WEIGHT_RESET, ""))
    result = run_reset_test(SEQUENCER, tmp_path, planted)
    assert result.returncode == 0, result.stderr
    assert figure(result, "unknown_outputs") == 18


def test_missing_calibrator_fails(tmp_path):
    result = run_reset_test(SEQUENCER, tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_sequencer_fails(tmp_path):
    result = run_reset_test(tmp_path / "absent.sv", tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_logic_fails(tmp_path):
    result = run_reset_test(SEQUENCER, tmp_path, logic=tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_sequencer_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "swecyc_sequencer.sv"
    text = SEQUENCER.read_text()
    broken.write_text(text[: len(text) // 2])
    result = run_reset_test(broken, tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


@pytest.mark.parametrize("printed", ['$display("output_checks = 0");', ""], ids=["no checks", "no count"])
def test_bench_without_checks_fails(tmp_path, printed):
    count = '$display("output_checks = %0d", checks);'
    bench = (ROOT / "benches" / "logic_reset.sv").read_text()
    assert bench.count(count) == 1
    copy = tmp_path / "benches"
    copy.mkdir()
    (copy / "logic_reset.sv").write_text(bench.replace(count, printed))
    (copy / "logic_reset.sh").write_text(RUNNER.read_text())
    result = run_reset_test(SEQUENCER, tmp_path, runner=copy / "logic_reset.sh")
    assert result.returncode != 0


def test_bench_covers_the_shared_calibrator(tmp_path):
    result = subprocess.run(["bash", str(ROOT / "benches" / "logic_bench.sh"), str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, env=ENVIRONMENT, timeout=300)
    assert result.returncode == 0, result.stderr
    assert figure(result, "failures") == 0
    assert figure(result, "calibrations_checked") >= 40
    for name in ("calibrations_queued", "starts_while_serving", "deltas_live", "deltas_replayed",
                 "chosen_inside_last_frame"):
        assert figure(result, name) >= 1, name
    # alone: 85 clocks after the last forced trit, 109 with the deltas replayed; queued: at most 112 after the release
    assert figure(result, "longest_alone_clocks") == 109
    assert 101 <= figure(result, "longest_queued_clocks") <= 112


FLOW = ROOT / "flow" / "run.sh"
RESULTS = "results/sky130hd/swecyc_sequencer/base"
LOGS = "logs/sky130hd/swecyc_sequencer/base"


def run_flow(folder, design="swecyc_sequencer", **settings):
    environment = dict(ENVIRONMENT, **settings)
    return subprocess.run(["bash", str(FLOW), design, str(folder / "run")], capture_output=True, text=True,
                          env=environment, timeout=120)


def stand_in_flow(folder, route_metrics):
    # a flow that finishes at once and leaves the given files
    home = folder / "flow_home"
    home.mkdir()
    steps = [f"mkdir -p $(WORK_HOME)/{RESULTS} $(WORK_HOME)/{LOGS}"]
    steps += [f"echo x > $(WORK_HOME)/{RESULTS}/6_final.{kind}" for kind in ("odb", "spef")]
    steps += [f"echo '{route_metrics}' > $(WORK_HOME)/{LOGS}/5_2_route.json"]
    steps += [f"echo '{{\"finish__design__instance__count__stdcell\": 10, \"finish__design__core__area\": 5.0}}'"
              f" > $(WORK_HOME)/{LOGS}/6_report.json"]
    (home / "Makefile").write_text("finish:\n" + "".join(f"\t{step}\n" for step in steps))
    return home


def test_flow_without_run_folder_fails():
    result = subprocess.run(["bash", str(FLOW), "swecyc_sequencer"], capture_output=True, text=True,
                            env=ENVIRONMENT, timeout=60)
    assert result.returncode != 0
    assert "run folder" in result.stderr


@pytest.mark.parametrize("design", ["", "nodesign"])
def test_flow_without_its_design_fails(tmp_path, design):
    result = run_flow(tmp_path, design=design)
    assert result.returncode != 0
    assert "give a design" in result.stderr
    assert " = " not in result.stdout


def test_flow_reads_the_calibrator_results(tmp_path):
    home = tmp_path / "flow_home"
    home.mkdir()
    results, logs = (folder.replace("swecyc_sequencer", "swecyc_calibrator") for folder in (RESULTS, LOGS))
    (home / "Makefile").write_text(f"finish:\n\tmkdir -p $(WORK_HOME)/{results} $(WORK_HOME)/{logs}\n")
    result = run_flow(tmp_path, design="swecyc_calibrator", FLOW_HOME=str(home))
    assert result.returncode != 0
    assert f"{results}/6_final.odb" in result.stderr


def test_flow_without_liberty_fails(tmp_path):
    result = run_flow(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "no Liberty file" in result.stderr
    assert " = " not in result.stdout


def test_flow_that_leaves_no_layout_fails(tmp_path):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\ttrue\n")
    result = run_flow(tmp_path, FLOW_HOME=str(home))
    assert result.returncode != 0
    assert "6_final.odb" in result.stderr
    assert " = " not in result.stdout


def test_flow_without_route_count_fails(tmp_path):
    home = stand_in_flow(tmp_path, '{"detailedroute__route__wirelength": 1}')
    result = run_flow(tmp_path, FLOW_HOME=str(home))
    assert result.returncode != 0
    assert "route_violations" not in result.stdout


def test_flow_on_a_garbled_layout_prints_no_slack(tmp_path):
    home = stand_in_flow(tmp_path, '{"detailedroute__route__drc_errors": 0}')
    result = run_flow(tmp_path, FLOW_HOME=str(home))
    assert result.returncode != 0
    assert "slow timing session failed" in result.stderr
    assert "slack" not in result.stdout
