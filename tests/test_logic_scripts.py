import os
import re
import shutil
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def project_copy(root):
    for folder in ["rtl", "tb", "tools"]:
        shutil.copytree(os.path.join(ROOT, folder), root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def run(root, script, **environment):
    return subprocess.run([f"tools/{script}"], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(root / "work"), **environment})


def unknown_outputs(output):
    counts = re.findall(r"^unknown_outputs = ([0-9]+)$", output, re.MULTILINE)
    assert len(counts) == 1, output
    return int(counts[0])


def test_reset_test_clean(tmp_path):
    result = run(project_copy(tmp_path), "reset_test.sh")
    assert result.returncode == 0, result.stderr
    assert unknown_outputs(result.stdout) == 0


# ready left out of the reset stays unknown, and rst and xfer follow it
def test_reset_test_counts_unreset_register(tmp_path):
    root = project_copy(tmp_path)
    rtl = root / "rtl" / "saptca_seq.sv"
    text = rtl.read_text()
    assert "      ready <= 1'b0;\n" in text
    rtl.write_text(text.replace("      ready <= 1'b0;\n", ""))
    result = run(root, "reset_test.sh")
    assert result.returncode == 0, result.stderr
    assert unknown_outputs(result.stdout) == 3


def test_reset_test_missing_rtl_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "rtl" / "saptca_seq.sv").unlink()
    result = run(root, "reset_test.sh")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_reset_test_syntax_error_fails(tmp_path):
    root = project_copy(tmp_path)
    rtl = root / "rtl" / "saptca_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run(root, "reset_test.sh")
    assert result.returncode != 0


def test_logic_bench_missing_model_fails(tmp_path):
    result = run(project_copy(tmp_path), "logic_bench.sh", SAPTCA_MODEL=str(tmp_path / "none.sv"))
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_logic_bench_missing_parameters_fail(tmp_path):
    model = tmp_path / "model.sv"
    model.write_text("module saptca_model; endmodule\n")
    result = run(project_copy(tmp_path), "logic_bench.sh", SAPTCA_MODEL=str(model),
                 SAPTCA_MODEL_PARAMS=str(tmp_path / "none.params"))
    assert result.returncode != 0
    assert "failures" not in result.stdout
