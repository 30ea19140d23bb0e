"""Keys of the result tables, which hold the code's syntax tree without docstrings."""

import ast
import dataclasses
from pathlib import Path

import pytest

from tundra_arcs import characterise, ngspice
from tundra_arcs.analysis import grid
from tundra_arcs.characterise import source_key

CELL = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def source():
    return Path(characterise.__file__).read_text()


def edited(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the source exactly once"
    return text.replace(old, new)


def docstring_line(text, name=None):
    """The first line of a docstring as it stands in the text: the module's, or a def's or class's."""
    tree = ast.parse(text)
    node = tree if name is None else next(n for n in ast.walk(tree) if getattr(n, "name", None) == name)
    return ast.get_docstring(node, clean=False).splitlines()[0]


def docstring_edit(name):
    def edit(text):
        line = docstring_line(text, name)
        return edited(text, line, line + " We changed this line.")
    return edit


# edits that leave the code alone
KEEPS = {
    "comment": lambda text: edited(text, "# input edge start", "# where the input edge starts"),
    "new comment line": lambda text: edited(text, "RETRIES = 3\n", "RETRIES = 3\n# tries a point gets\n"),
    "blank lines": lambda text: edited(text, "\nDECKS = ", "\n\n\n\nDECKS = "),
    "module docstring": docstring_edit(None),
    "function docstring": docstring_edit("limits"),
    "class docstring": docstring_edit("Edge"),
    "method docstring": docstring_edit("pair"),
}

# edits of the code itself
CHANGES = {
    "constant": lambda text: edited(text, "STEPS = 100 ", "STEPS = 101 "),
    "statement": lambda text: edited(text, 'return cell.split("__")[-1]', 'return cell.rsplit("__", 1)[-1]'),
    "new statement": lambda text: edited(text, "RETRIES = 3\n", "RETRIES = 3\nRETRIES += 0\n"),
    # a string statement after the first is code, not a docstring
    "second string": lambda text: edited(text, "RETRIES = 3\n", 'RETRIES = 3\n"tries a point gets"\n'),
}


# source_key on copies of characterise.py

@pytest.mark.parametrize("name", sorted(KEEPS))
def test_source_key_keeps_through_comments_and_docstrings(source, name):
    copy = KEEPS[name](source)

    assert copy != source
    assert source_key(copy) == source_key(source)


@pytest.mark.parametrize("name", sorted(CHANGES))
def test_source_key_changes_with_the_code(source, name):
    copy = CHANGES[name](source)

    ast.parse(copy)
    assert source_key(copy) != source_key(source)


@pytest.mark.parametrize("edit", [
    lambda text: edited(text, "STEPS = 100 ", "STEPS = = 100 "),
    lambda text: text[:text.index("def limits(")] + "def limits(\n",
    lambda text: edited(text, 'return cell.split("__")[-1]', 'return cell.split("__"[-1]'),
], ids=["doubled sign", "cut off", "open bracket"])
def test_source_key_of_garbled_source_raises(source, edit):
    with pytest.raises(SyntaxError):
        source_key(edit(source))


def test_docstring_only_bodies_read_as_pass():
    for keyword in ("def f():", "async def f():", "class F:"):
        with_docstring = f'{keyword}\n    """Only this."""\n'
        assert source_key(with_docstring) == source_key(f"{keyword}\n    pass\n")
        assert source_key(with_docstring) != source_key(f"{keyword}\n    return_value = 1\n")


def test_source_key_of_a_string_that_is_no_docstring():
    # a string after an assignment is an expression statement, not a docstring
    assert source_key('x = 1\n"a"\n') != source_key("x = 1\n")
    assert source_key('"a"\nx = 1\n') == source_key("x = 1\n")


# code_key from the files it reads

def copied(tmp_path, module, text):
    path = tmp_path / Path(module.__file__).name
    path.write_text(text)
    return str(path)


def fresh_code_key():
    return characterise.code_key.__wrapped__()


def test_code_key_joins_the_runner_and_this_module(source):
    runner = Path(ngspice.__file__).read_text()

    assert fresh_code_key() == source_key(runner) + "\0" + source_key(source)


@pytest.mark.parametrize("module", [characterise, ngspice], ids=["characterise", "ngspice"])
def test_code_key_of_modified_copies(tmp_path, monkeypatch, module):
    text = Path(module.__file__).read_text()
    before = fresh_code_key()

    with monkeypatch.context() as patch:
        patch.setattr(module, "__file__", copied(tmp_path, module, text.replace("\n", "\n\n", 1) + "# end\n"))
        assert fresh_code_key() == before

    with monkeypatch.context() as patch:
        patch.setattr(module, "__file__", copied(tmp_path, module, text + "\nADDED = 1\n"))
        assert fresh_code_key() != before


# the keys of one task

@pytest.fixture
def task(tmp_path, monkeypatch):
    # inputs_hash reads the limits from the working folder
    monkeypatch.chdir(grid.ROOT)
    return characterise.plan(CELL, "tt", [25.0], [1.8], "tt_025C_1v80", tmp_path)


@pytest.fixture(scope="module")
def netlist():
    return characterise.subckt_text(CELL)


def keys(task, netlist):
    return characterise.inputs_hash(task, netlist)


def with_code(monkeypatch, source, text):
    runner = Path(ngspice.__file__).read_text()
    monkeypatch.setattr(characterise, "code_key", lambda: source_key(runner) + "\0" + source_key(text))


@pytest.mark.parametrize("name", sorted(KEEPS))
def test_keys_keep_through_comments(task, netlist, source, monkeypatch, name):
    before = keys(task, netlist)
    with_code(monkeypatch, source, KEEPS[name](source))

    assert keys(task, netlist) == before


@pytest.mark.parametrize("name", sorted(CHANGES))
def test_keys_change_with_the_code(task, netlist, source, monkeypatch, name):
    with_code(monkeypatch, source, source)
    before = keys(task, netlist)
    with_code(monkeypatch, source, CHANGES[name](source))

    assert keys(task, netlist) != before


def test_inputs_hash_holds_the_conditions_and_index(task, netlist, tmp_path):
    other = characterise.plan(CELL, "tt", [-40.0, 150.0], [1.2, 1.95], "tt_025C_1v80", tmp_path / "elsewhere",
                              label="index")
    pair = task.edges[0].pair
    slews, loads = task.grids[pair]
    refined = dataclasses.replace(task, grids={**task.grids, pair: (slews, sorted((*loads, 0.12458615)))})

    for changed in (other, refined):
        assert characterise.inputs_hash(changed, netlist) != characterise.inputs_hash(task, netlist)
