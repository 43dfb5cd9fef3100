"""make layout on a copy of the layout scripts with a Tcl error planted in one.

Magic exits 0 when a script fails, so the target must find the error in its log,
leave no GDS behind and fail. The copy's build folder starts with stale GDS files,
which must be gone afterwards.
"""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    (tmp_path / "build" / "layout").mkdir(parents=True)
    for cell in ("lbuf", "cp"):
        (tmp_path / "build" / "layout" / f"{cell}.gds").write_text("stale")
    return tmp_path


def make_layout(project):
    return subprocess.run(["make", "-B", "layout"], cwd=project, capture_output=True,
                          text=True, timeout=600)


def test_script_error_fails_and_leaves_no_gds(tmp_path):
    project = copy_project(tmp_path)
    script = project / "layout" / "lbuf.tcl"
    script.write_text("expr {1 / 0}\n" + script.read_text())
    result = make_layout(project)
    assert result.returncode != 0, result.stdout + result.stderr
    log = (project / "build" / "layout" / "magic.log").read_text()
    assert "Error in layout/lbuf.tcl: divide by zero" in log
    assert not (project / "build" / "layout" / "lbuf.gds").exists()
    assert not (project / "build" / "layout" / "cp.gds").exists()


def test_error_in_the_last_script_fails_too(tmp_path):
    # lbuf's GDS is written before cp's script runs, and must still go
    project = copy_project(tmp_path)
    script = project / "layout" / "cp.tcl"
    script.write_text(script.read_text() + "\nerror {planted at the end}\n")
    result = make_layout(project)
    assert result.returncode != 0, result.stdout + result.stderr
    assert not (project / "build" / "layout" / "lbuf.gds").exists()
    assert not (project / "build" / "layout" / "cp.gds").exists()
