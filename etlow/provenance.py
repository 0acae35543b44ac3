import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit_label() -> str:
    """The commit a report comes from, and whether etlow/ differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "etlow"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (", with uncommitted changes to etlow/" if dirty else "")
