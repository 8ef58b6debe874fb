import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

# the model package is imported here, ahead of any test that puts benches first on the path,
# because benches/model.py would hide it
sys.path.insert(0, str(ROOT))
import model  # noqa: E402,F401
