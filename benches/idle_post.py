import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okameas.transient_post import PostError, gates_at, run, vector  # noqa: E402


def analyse(plots) -> list[str]:
    if len(plots) != 1:
        raise PostError(f"expected one transient plot, found {len(plots)}")
    return [gates_at(plots[0], int(round(vector(plots[0], "word")[-1])))]


def main(argv: list[str]) -> int:
    return run("idle_post", "idle.raw", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
