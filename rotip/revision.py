"""The commit that a generated file names."""

import subprocess


class RevisionError(RuntimeError):
    pass


def git(root, *arguments):
    command = ["git", *arguments]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise RevisionError(f"git cannot run ({error}); a generated file must name its commit") from None
    if result.returncode != 0:
        message = result.stderr.strip() or f"exit status {result.returncode}"
        raise RevisionError(f"{' '.join(command)} failed in {root}: {message}")
    return result.stdout


def commit(root):
    """Short name of HEAD, marked -dirty where a tracked file outside doc/ differs from it."""
    name = git(root, "rev-parse", "--short", "HEAD").strip()
    if not name:
        raise RevisionError(f"git rev-parse --short HEAD printed no commit in {root}")
    # the datasheet's own generated files in doc/ do not make the sources dirty
    if git(root, "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc").strip():
        name += "-dirty"
    return name
