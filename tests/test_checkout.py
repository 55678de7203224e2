import re

from conftest import git
from nascol import checkout, size


def test_clean_tree_names_its_commit(committed_tree):
    root = committed_tree
    assert checkout.run_name(root, size.OUTPUTS) == f"on commit {git(root, 'rev-parse', '--short', 'HEAD')}"


def test_rewritten_outputs_keep_the_commit(committed_tree):
    root = committed_tree
    for name in size.OUTPUTS:
        (root / name).write_text("written by this run\n")
    assert checkout.changes(root, size.OUTPUTS) == []
    assert checkout.changes(root) == sorted(size.OUTPUTS)


def test_local_change_is_named_and_flagged(committed_tree):
    root = committed_tree
    (root / "nascol" / "size.py").write_text("local change\n")
    (root / "nascol" / "new.py").write_text("untracked\n")
    name = checkout.run_name(root, size.OUTPUTS)
    assert name.endswith("with local changes in nascol/new.py, nascol/size.py, which cannot be repeated")


def test_tree_outside_git_is_flagged(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    (tmp_path / "plain").mkdir()
    assert checkout.run_name(tmp_path / "plain").startswith("outside a commit, which cannot be repeated")


def test_long_list_is_cut_after_four():
    assert checkout.shown(["a", "b", "c", "d", "e", "f"]) == "a, b, c, d and 2 more"
    assert checkout.shown(["a", "b"]) == "a, b"


def test_committed_search_section_names_a_commit_of_this_history():
    text = size.DOC.read_text()
    search = text[text.index("## Search"):text.index("\n## ", text.index("## Search") + 1)]
    found = re.search(r"The run, on commit ([0-9a-f]{7,40}), screened", search)
    assert found, "the Search section of doc/sizing.md names no clean commit"
    git(size.ROOT, "cat-file", "-e", f"{found.group(1)}^{{commit}}")
