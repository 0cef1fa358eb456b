import sys
from pathlib import Path

# the shared bench code, each bench's folder, the design runs and the model
ROOT = Path(__file__).resolve().parent.parent
for folder in ["model", "design", *sorted(str(p.relative_to(ROOT)) for p in (ROOT / "benches").iterdir()
                                          if p.is_dir() and p.name != "lib"), "benches/lib"]:
    sys.path.insert(0, str(ROOT / folder))
