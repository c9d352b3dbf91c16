"""pytest set-up: the repository root is on sys.path so that `import pilark` works from any folder."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
