#!/usr/bin/env python3
"""Runs benches/icarus_bench.sh on copies of the project with sound and broken inputs."""
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["benches/icarus_bench.sh", "benches/controller_bench.sv",
           "benches/controller_reset.sv", "model/sram16x16_model.sv", "rtl/sram_ctrl.sv"]


def copy_project(work):
    for source in SOURCES:
        target = work / source
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / source, target)


def run(work, bench, figure):
    environment = dict(os.environ, SIGNOFF_DIR=str(work / "run" / bench))
    result = subprocess.run(["benches/icarus_bench.sh", bench, figure], cwd=work,
                            env=environment, capture_output=True, text=True, timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.startswith(figure + " = ")]
    return result.returncode, lines


def report(name, passed):
    print(f"test {name}: {'pass' if passed else 'fail'}")


def main():
    with tempfile.TemporaryDirectory() as temporary:
        work = Path(temporary)
        copy_project(work)

        # Sound project: both counts are zero
        status, lines = run(work, "controller_bench", "failures")
        report("icarus_bench_clean", status == 0 and lines == ["failures = 0"])
        status, lines = run(work, "controller_reset", "unknown_outputs")
        report("icarus_reset_clean", status == 0 and lines == ["unknown_outputs = 0"])

        # Registers cleared by rst_n at once: the bench counts failures and still exits 0
        controller = work / "rtl/sram_ctrl.sv"
        sound = controller.read_text()
        controller.write_text(sound.replace("always_ff @(posedge clk) begin",
                                            "always_ff @(posedge clk or negedge rst_n) begin"))
        status, lines = run(work, "controller_bench", "failures")
        counted = len(lines) == 1 and lines[0] != "failures = 0" and lines[0] != "failures = nan"
        report("icarus_bench_async_clear", status == 0 and counted)

        # Garbled controller: no compile, so nan and a non-zero exit
        controller.write_text(sound.replace("endmodule", ""))
        status, lines = run(work, "controller_bench", "failures")
        report("icarus_bench_garbled", status != 0 and lines == ["failures = nan"])
        controller.write_text(sound)

        # Missing model
        (work / "model/sram16x16_model.sv").unlink()
        status, lines = run(work, "controller_reset", "unknown_outputs")
        report("icarus_reset_missing_model", status != 0 and lines == ["unknown_outputs = nan"])
        shutil.copy2(ROOT / "model/sram16x16_model.sv", work / "model/sram16x16_model.sv")

        # A bench that ends before printing its figure
        bench = work / "benches/controller_bench.sv"
        bench.write_text(bench.read_text().replace("  initial begin : stimulus\n",
                                                   "  initial begin : stimulus\n    $finish;\n"))
        status, lines = run(work, "controller_bench", "failures")
        report("icarus_bench_no_figure", status != 0 and lines == ["failures = nan"])


main()
