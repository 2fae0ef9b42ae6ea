import pathlib

import pytest

CELLS = sorted(pathlib.Path(__file__).resolve().parent.parent.glob("cells/*.spice"))


def nets(path):
    """Net names of each subcircuit in a cell file: ports, and the nodes of its devices and instances."""
    found = {}
    current = None
    lines = []
    for line in path.read_text().splitlines():
        text = line.split("$")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = found.setdefault(words[1], set(words[2:]))
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head[0] in "x":
            current.update([word for word in words[1:] if "=" not in word][:-1])
        elif current is not None and head[0] in "rcvilmd":
            current.update(words[1:3])
    return found


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_no_two_nets_differ_only_in_case(path):
    # spice ignores case, so q and Q are one node
    for subcircuit, names in nets(path).items():
        folded = {}
        for name in names:
            folded.setdefault(name.lower(), set()).add(name)
        clashes = sorted(sorted(group) for group in folded.values() if len(group) > 1)
        assert not clashes, f"{path.name} {subcircuit}: {clashes}"


def test_finds_a_clash(tmp_path):
    cell = tmp_path / "clash.spice"
    cell.write_text(".subckt clash A Q VDD VSS\nxm1 q A VSS\n+ VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert nets(cell)["clash"] == {"A", "Q", "q", "VDD", "VSS"}
