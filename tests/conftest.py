import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))


def pytest_configure(config):
    config.addinivalue_line("markers", "long: whole-circuit runs of an hour or more, run by make flip-step")
