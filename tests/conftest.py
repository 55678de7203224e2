import subprocess

import pytest

from nascol import lookup, tables


# Loading the built tables takes about 15 s, so every test that reads them shares one copy.
@pytest.fixture(scope="session")
def built():
    assert (tables.DEFAULT_FOLDER / "i0.parquet").is_file(), f"{tables.DEFAULT_FOLDER} is missing, run make tables first"
    return lookup.Tables(tables.DEFAULT_FOLDER)


def git(root, *arguments):
    return subprocess.run(["git", "-c", "user.name=tests", "-c", "user.email=tests@localhost", *arguments], cwd=root,
                          capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def committed_tree(tmp_path):
    """A git checkout with one commit that holds a source, the outputs of nascol size and a schematic."""
    root = tmp_path / "tree"
    for name in ("nascol/size.py", "doc/sizing.md", "doc/sizing/current_settling.svg", "xschem/fc_ota.sch"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"committed {name}\n")
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "tree")
    return root
