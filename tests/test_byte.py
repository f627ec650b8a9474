import ast
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import byte  # noqa: E402


def test_code_nodes_lsb_first_and_range():
    assert byte.code_nodes(0b000101, 6) == "vtie 0 vtie 0 0 0"
    with pytest.raises(ValueError):
        byte.code_nodes(64, 6)
    with pytest.raises(ValueError):
        byte.code_nodes(-1, 6)


def test_code_nodes_tie_high_bits_to_the_given_rail():
    assert byte.code_nodes(37, 6, "vdd_deskew") == "vdd_deskew 0 vdd_deskew 0 0 vdd_deskew"


def test_vref_spine_reaches_every_slice_by_its_own_length():
    text = byte.vref_spine(34, "vddq", "0")
    assert text.startswith(f"Xvref {byte.code_nodes(34, 6)} {byte.code_nodes(34, 6)} vref_c vrefl_c vddq 0 "
                           "vref_ladder\n")
    for spine in ("vref", "vrefl"):
        resistors = {match[1]: (match[2], match[3], float(match[4]))
                     for match in re.finditer(rf"^R{spine}(\d) (\S+) (\S+) \{{([0-9.]+)\*", text, re.MULTILINE)}
        assert sorted(resistors) == [str(index) for index in range(byte.SLICES)]

        def distance(tap):
            node, total = f"{spine}{tap}", 0.0
            while node != f"{spine}_c":
                start, end, length = resistors[node[len(spine):]]
                assert end == node
                node, total = start, total + length
            return total

        # half a pitch to each of the two middle slices, a pitch more for each further one
        assert [distance(tap) for tap in range(byte.SLICES)] == [140.0, 100.0, 60.0, 20.0, 20.0, 60.0, 100.0, 140.0]


def test_vref_spine_takes_its_own_low_code():
    text = byte.vref_spine(34, "vddq", "0", low_code=29)
    assert text.startswith(f"Xvref {byte.code_nodes(34, 6)} {byte.code_nodes(29, 6)} vref_c vrefl_c vddq 0 "
                           "vref_ladder\n")
    with pytest.raises(ValueError):
        byte.vref_spine(34, "vddq", "0", low_code=64)


def test_bench_modules_import_in_no_circle():
    folder = Path(__file__).resolve().parent.parent / "bench"
    modules = {path.stem: path for path in folder.glob("*.py")}
    imports = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names if alias.name in modules}
            elif isinstance(node, ast.ImportFrom) and node.module in modules:
                found.add(node.module)
        imports[name] = found

    def reaches(start, goal, seen):
        for name in imports[start]:
            if name == goal or (name not in seen and reaches(name, goal, seen | {name})):
                return True
        return False

    assert imports["lane"] and "byte" in imports["offset"]
    circles = sorted(name for name in imports if reaches(name, name, {name}))
    assert circles == []


def test_no_module_takes_shared_facts_from_the_lane_bench():
    root = Path(__file__).resolve().parent.parent
    takers = []
    for path in sorted((root / "bench").glob("*.py")) + sorted((root / "model").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            names = ([alias.name for alias in node.names] if isinstance(node, ast.Import)
                     else [node.module] if isinstance(node, ast.ImportFrom) else [])
            if "lane" in names:
                takers.append(path.name)
    assert takers == []
    # the lane's deck settings and sources come from the byte's module
    assert byte.LANE_STEP == "2p" and byte.DRAM_MODEL.is_file()


def test_vref_spine_fills_every_port_of_the_ladder():
    text = re.sub(r"\n\+", " ", (Path(__file__).resolve().parent.parent / "spice" / "vref_ladder.sp").read_text())
    (line,) = [line for line in text.splitlines() if line.startswith(".subckt vref_ladder ")]
    ports = line.split()[2:]
    codes = [f"h{bit}" for bit in range(6)] + [f"l{bit}" for bit in range(6)]
    assert ports == codes + ["vrefh", "vrefl", "vddq", "vss"]
    instance = byte.vref_spine(34, "vddq", "0").splitlines()[0].split()
    assert len(instance) == len(ports) + 2
