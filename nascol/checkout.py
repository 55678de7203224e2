import subprocess


class CheckoutError(RuntimeError):
    pass


def git(root, *arguments):
    return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout


def commit(root):
    """The short hash of HEAD in the checkout at ROOT."""
    try:
        return git(root, "rev-parse", "--short", "HEAD").strip()
    except (OSError, subprocess.CalledProcessError):
        raise CheckoutError(f"{root} is not a git checkout with a commit") from None


def changes(root, outputs=()):
    """Paths of the checkout at ROOT that differ from HEAD or are untracked, less OUTPUTS (relative to ROOT)."""
    try:
        changed = git(root, "diff", "--name-only", "--no-renames", "-z", "HEAD").split("\0")
        changed += git(root, "ls-files", "--others", "--exclude-standard", "-z").split("\0")
    except (OSError, subprocess.CalledProcessError) as error:
        raise CheckoutError(f"cannot read the state of the checkout at {root}: {error}") from None
    return sorted({path for path in changed if path} - set(outputs))


def shown(paths, count=4):
    return ", ".join(paths[:count]) + (f" and {len(paths) - count} more" if len(paths) > count else "")


def run_name(root, outputs=()):
    """How a document names the run made now in the checkout at ROOT, which may rewrite OUTPUTS.

    A tree with other local changes, or no checkout at all, still runs, but the name says it cannot be repeated.
    """
    try:
        head = commit(root)
        changed = changes(root, outputs)
    except CheckoutError as error:
        return f"outside a commit, which cannot be repeated ({error})"
    if changed:
        return f"on commit {head} with local changes in {shown(changed)}, which cannot be repeated"
    return f"on commit {head}"
