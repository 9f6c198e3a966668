import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.gates import GateError, stub_length  # noqa: E402
from okameas.post import main  # noqa: E402

if __name__ == "__main__":
    try:
        j = stub_length(os.environ.get("SIGNOFF_STUB_J"))
    except GateError as exc:
        print(f"sparams_post: error: {exc}", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None), j))
