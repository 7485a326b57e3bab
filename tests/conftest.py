# Test setup for the measurement package
import sys
from pathlib import Path

# Put the repository first on the path, so a bare `pytest` finds the package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
