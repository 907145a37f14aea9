import importlib.util
import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


rings = load("rings", ROOT / "rules" / "rings.py")
ring_layouts = load("ring_layouts", ROOT / "tests" / "cases" / "ring_layouts.py")

EXPECTED = {
    "closed": None,
    "gap_bottom": "guard ring open, gap at",
    "gap_right": "guard ring open, gap at",
    "gap_top": "guard ring open, gap at",
    "gap_left": "guard ring open, gap at",
    "side_missing": "guard ring open, gap at",
    "gap_with_closed_ring_inside": "guard ring open, gap at",
    "cap_inside": None,
    "cap_over_ring": "device outside the guard ring at",
    "cap_outside": "device outside the guard ring at",
    "pfet_outside": "device outside the guard ring at",
    "nfet_outside_deep_nwell": "nfet outside the deep n-well ring at",
    "no_nwell_ring": "deep n-well without its n-well ring",
    "nwell_cut": "n-well ring open, deep n-well edge bare at",
    "contacts_removed": "guard ring not contacted all round",
    "one_contact_missing": None,
    "two_contacts_missing": "guard ring not contacted all round",
    "ntap_uncontacted": "no contacted n-tap in the n-well ring",
    "second_deep_nwell_outside": "deep n-well ring outside the guard ring's hole",
    "no_guard_ring": "no guard ring round the devices",
    "no_devices": "no MOS gate or MiM cap found",
    "no_deep_nwell": "no deep n-well under the devices at",
    "psdm_gap": "guard ring open, gap at",
    "li_gap": "guard ring not contacted all round",
    "met1_gap": "guard ring not contacted all round",
    "one_mcon_missing": None,
    "two_mcons_missing": "guard ring not contacted all round",
    "side_uncontacted": "guard ring not contacted all round",
    "corner_kissing": "guard ring open, gap at",
    "pfet_straddles_guard_ring": "guard ring open, gap at",
    "ntap_without_mcon": "no contacted n-tap in the n-well ring, n-tap bare at",
    "ntap_without_met1": "no contacted n-tap in the n-well ring, n-tap bare at",
    "ntap_psdm": "no n-tap in the n-well ring at",
    "nwell_inside_one_grid": None,
    "nwell_inside_to_edge": "n-well ring open, deep n-well edge bare at",
    "nwell_outside_one_grid": None,
    "nwell_outside_to_edge": "n-well ring open, deep n-well edge bare at",
    "pfet_beside_deep_nwell": None,
    "pgate_out_of_nwell": None,
    "two_blocks_larger_first": None,
    "two_blocks_smaller_first": None,
    "smaller_block_first_uncontacted": "guard ring not contacted all round",
    "smaller_block_second_uncontacted": "guard ring not contacted all round",
    "long_tap_strip": None,
    "no_ptap": "no guard ring round the devices at",
    "caps_only": "no deep n-well under the devices at",
}

# Failures that follow from the first one
ALSO = {
    "no_nwell_ring": ["no n-tap in the n-well ring at"],
    "pfet_straddles_guard_ring": ["device outside the guard ring at"],
}

# Damage whose place the line must give, to this distance in um.
PLACED = {
    "gap_bottom": 0.02,
    "gap_right": 0.02,
    "gap_top": 0.02,
    "gap_left": 0.02,
    "side_missing": 0.02,
    "gap_with_closed_ring_inside": 0.02,
    "cap_over_ring": 0.02,
    "cap_outside": 0.02,
    "pfet_outside": 0.02,
    "nfet_outside_deep_nwell": 0.02,
    "nwell_cut": 0.02,
    "two_contacts_missing": 0.02,
    "ntap_uncontacted": 0.02,
    "no_guard_ring": 0.02,
    "no_deep_nwell": 0.02,
    "psdm_gap": 0.02,
    "li_gap": 0.02,
    "met1_gap": 0.02,
    "two_mcons_missing": 0.02,
    "side_uncontacted": 0.02,
    "corner_kissing": 0.02,
    "pfet_straddles_guard_ring": 0.02,
    "ntap_without_mcon": 0.02,
    "ntap_without_met1": 0.02,
    "ntap_psdm": 0.02,
    "nwell_inside_to_edge": 0.02,
    "nwell_outside_to_edge": 0.02,
    "smaller_block_first_uncontacted": 0.02,
    "smaller_block_second_uncontacted": 0.02,
    "no_ptap": 0.02,
    "caps_only": 0.02,
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return ring_layouts.write(tmp_path_factory.mktemp("rings"))


def places(line):
    return [(float(x), float(y)) for x, y in re.findall(r"\((-?[\d.]+), (-?[\d.]+)\) um", line)]


def distance(point, place):
    """How far a point lies from a box, or from the nearest of a list of boxes."""
    boxes = place if isinstance(place, list) else [place]
    x, y = point
    far = []
    for box in boxes:
        dx = max(box[0] - x, 0.0, x - box[2])
        dy = max(box[1] - y, 0.0, y - box[3])
        far.append((dx * dx + dy * dy) ** 0.5)
    return min(far)


def test_every_case_has_a_verdict():
    assert set(EXPECTED) == set(ring_layouts.CASES)


# verdicts
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_verdict(cases, name):
    verdict = rings.check_gds(cases[name].path)
    assert verdict.name == name
    if EXPECTED[name] is None:
        assert verdict.passed, verdict.line()
        assert verdict.line() == f"{name}: pass"
    else:
        assert not verdict.passed
        assert verdict.line().startswith(f"{name}: {EXPECTED[name]}"), verdict.line()
        also = ALSO.get(name, [])
        assert len(verdict.failures) == 1 + len(also), verdict.line()
        for failure, words in zip(verdict.failures[1:], also):
            assert failure.startswith(words), verdict.line()


@pytest.mark.parametrize("name", sorted(PLACED))
def test_damage_is_placed(cases, name):
    line = rings.check_gds(cases[name].path).line()
    found = places(line)
    assert found, line
    assert distance(found[0], cases[name].place) <= PLACED[name], line


@pytest.mark.parametrize("order", [("closed", "gap_left"), ("gap_left", "closed")])
def test_two_cells_name_the_broken_one_in_either_order(cases, order, capsys):
    code = rings.main([str(cases[name].path) for name in order])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines == [f"{name}: pass" if name == "closed" else rings.check_gds(cases[name].path).line() for name in order]
    assert any(line.startswith("gap_left: guard ring open") for line in lines)


def test_all_passing_exits_zero(cases, capsys):
    assert rings.main([str(cases["closed"].path), str(cases["cap_inside"].path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["closed: pass", "cap_inside: pass"]


# unreadable files
def write_two_top_cells(path):
    library = gdstk.Library()
    for name in ("first", "second"):
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=65, datatype=44))
    library.write_gds(str(path))


def write_no_cell(path):
    gdstk.Library().write_gds(str(path))


@pytest.mark.parametrize(
    "kind, words",
    [
        ("missing", "is missing"),
        ("empty", "is empty"),
        ("text", "is not a GDS file"),
        ("truncated", "cannot be read"),
        ("two_top_cells", "holds 2 top cells (first, second), not one"),
        ("no_cell", "holds no cell"),
    ],
)
def test_unreadable_file_fails_and_names_it(cases, tmp_path, kind, words):
    path = tmp_path / f"{kind}.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "text":
        path.write_text("closed ring\n")
    elif kind == "truncated":
        path.write_bytes(cases["closed"].path.read_bytes()[:200])
    elif kind == "two_top_cells":
        write_two_top_cells(path)
    elif kind == "no_cell":
        write_no_cell(path)
    verdict = rings.check_gds(path)
    assert not verdict.passed
    assert verdict.line().startswith(f"{path} {words}"), verdict.line()


# configurations
def configuration(folder, text):
    path = folder / "rings.toml"
    path.write_text(text)
    return path


def test_configuration_checks_its_cells(cases, tmp_path):
    folder = cases["closed"].path.parent
    config = configuration(tmp_path, f'[library]\ncells = ["closed", "gap_top"]\nlayout = "{folder}/{{cell}}.gds"\n')
    verdicts = rings.check_config(config)
    assert [verdict.name for verdict in verdicts] == ["closed", "gap_top"]
    assert [verdict.passed for verdict in verdicts] == [True, False]


def test_configuration_paths_start_at_the_root(cases, tmp_path):
    folder = cases["closed"].path.parent
    config = configuration(tmp_path, '[library]\ncells = ["closed"]\nlayout = "{cell}.gds"\n')
    assert rings.check_config(config, root=folder)[0].passed


def with_cell_entry(cases, tmp_path, entry):
    folder = cases["closed"].path.parent
    return configuration(tmp_path, f'[library]\ncells = ["closed"]\nlayout = "{folder}/{{cell}}.gds"\n[[cell]]\n{entry}')


def test_configuration_cell_entry_adds_a_cell(cases, tmp_path):
    verdicts = rings.check_config(with_cell_entry(cases, tmp_path, 'name = "gap_right"\n'))
    assert [verdict.name for verdict in verdicts] == ["closed", "gap_right"]
    assert not verdicts[1].passed


def test_configuration_block_not_laid_out_is_noted(cases, tmp_path):
    verdicts = rings.check_config(with_cell_entry(cases, tmp_path, 'name = "detector"\nlayout = ""\n'))
    assert [verdict.line() for verdict in verdicts] == ["closed: pass", "detector: not laid out, so not checked"]
    assert all(verdict.passed for verdict in verdicts)


def test_configuration_with_a_missing_layout_fails_and_names_it(tmp_path):
    config = configuration(tmp_path, f'[library]\ncells = ["closed"]\nlayout = "{tmp_path}/gds/{{cell}}.gds"\n')
    (verdict,) = rings.check_config(config)
    assert verdict.line() == f"closed: {tmp_path}/gds/closed.gds is missing"


def test_configuration_top_cell_must_be_the_cell(cases, tmp_path):
    (tmp_path / "other.gds").write_bytes(cases["closed"].path.read_bytes())
    config = configuration(tmp_path, f'[library]\ncells = ["other"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    (verdict,) = rings.check_config(config)
    assert not verdict.passed
    assert "holds the top cell closed, not other" in verdict.line()


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "is missing"),
        ("[library\ncells = [", "cannot be read"),
        ('kind = "analog"\n', "has no [library] section"),
        ('[library]\nlayout = "{cell}.gds"\n', "gives no list of cell names"),
        ('[library]\ncells = []\nlayout = "{cell}.gds"\n', "gives no list of cell names"),
        ('[library]\ncells = ["closed"]\n', "gives no layout pattern"),
        ('[library]\ncells = ["closed"]\nlayout = "{cell}.gds"\n[[cell]]\nlayout = "x.gds"\n', "has a [[cell]] entry 1 without a name"),
        ('[library]\ncells = ["closed"]\nlayout = "{cell}.gds"\n[[cell]]\nname = "closed"\nlayout = ""\n', "gives closed no layout"),
    ],
)
def test_unreadable_configuration_fails_and_names_it(tmp_path, capsys, text, words):
    config = tmp_path / "rings.toml"
    if text is not None:
        config.write_text(text)
    assert rings.main(["--config", str(config)]) == 1
    (line,) = capsys.readouterr().out.splitlines()
    assert line.startswith(f"{config} {words}"), line


def test_no_input_is_refused():
    with pytest.raises(SystemExit) as stop:
        rings.main([])
    assert stop.value.code == 2


# command
def test_command_fails_on_a_broken_cell(cases, tmp_path):
    folder = cases["closed"].path.parent
    config = configuration(tmp_path, f'[library]\ncells = ["closed", "side_missing"]\nlayout = "{folder}/{{cell}}.gds"\n')
    run = subprocess.run(
        [sys.executable, str(ROOT / "rules" / "rings.py"), "--config", str(config)],
        capture_output=True, text=True, cwd=ROOT, timeout=120,
    )
    assert run.returncode == 1, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "closed: pass"
    assert lines[1].startswith("side_missing: guard ring open, gap at")


def test_command_takes_the_layer_table_of_its_own_tree(cases, tmp_path):
    # A copy of the tree whose tap layer moved must check with the moved layer,
    # whatever tree the virtual environment's install names.
    (tmp_path / "rules").mkdir()
    (tmp_path / "rastercells").mkdir()
    (tmp_path / "rules" / "rings.py").write_text((ROOT / "rules" / "rings.py").read_text())
    (tmp_path / "rastercells" / "__init__.py").write_text("")
    table = (ROOT / "rastercells" / "tech.py").read_text()
    assert '"tap": (65, 44),' in table
    (tmp_path / "rastercells" / "tech.py").write_text(table.replace('"tap": (65, 44),', '"tap": (99, 99),'))
    run = subprocess.run(
        [sys.executable, str(tmp_path / "rules" / "rings.py"), str(cases["closed"].path)],
        capture_output=True, text=True, cwd=tmp_path, timeout=120,
    )
    assert run.returncode == 1, run.stderr
    assert "no p+ tap" in run.stdout


def test_generator_writes_every_case_as_a_command(tmp_path):
    run = subprocess.run(
        [sys.executable, str(ROOT / "tests" / "cases" / "ring_layouts.py"), str(tmp_path)],
        capture_output=True, text=True, cwd=ROOT, timeout=120,
    )
    assert run.returncode == 0, run.stderr
    assert sorted(path.stem for path in tmp_path.glob("*.gds")) == sorted(ring_layouts.CASES)
