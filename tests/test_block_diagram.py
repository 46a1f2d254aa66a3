import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_diagram_is_written(tmp_path):
    out = tmp_path / "diagram.png"
    result = subprocess.run([sys.executable, str(ROOT / "scripts/block_diagram.py"), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    data = out.read_bytes()
    assert data.startswith(b"\x89PNG") and b"scripts/block_diagram.py" in data
