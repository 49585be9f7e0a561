"""The commit that a record outside CI is made from."""

import subprocess

from benches import common


class ProvenanceError(RuntimeError):
    pass


def commit_of_tree():
    """The short commit of the working tree, marked when tracked files held changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=common.ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=common.ROOT,
                             capture_output=True, text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        raise ProvenanceError("git cannot name the commit of this record")
    return commit.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")
