# ============================================================================
# test_generated.py: the RTL generators' write and --check (model/generated.py)
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import generated  # noqa: E402


def run(argv, out, text="module m; endmodule\n"):
    return generated.main(["gen"] + argv, out, text, "model/src.py", "model/gen.py", "usage")


def test_write_then_check(tmp_path):
    out = tmp_path / "m.sv"
    assert run([], out) == 0
    assert out.read_text() == "module m; endmodule\n"
    assert run(["--check"], out) == 0


def test_check_fails_on_a_missing_or_stale_file(tmp_path, capsys):
    out = tmp_path / "m.sv"
    assert run(["--check"], out) == 1
    out.write_text("module m; endmodule // edited by hand\n")
    assert run(["--check"], out) == 1
    assert "differs from model/src.py: run python3 model/gen.py" in capsys.readouterr().err
    assert out.read_text().endswith("edited by hand\n")


def test_unknown_argument_writes_nothing(tmp_path):
    out = tmp_path / "m.sv"
    assert run(["--chek"], out) == 2
    assert not out.exists()
