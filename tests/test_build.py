import pathlib
import subprocess
import sys
import textwrap
import tomllib

import gdstk
import pytest

from rastercells import build, registry
from rastercells.draw import Drawn, rect
from rastercells.netlist import Subcircuit

ROOT = pathlib.Path(build.__file__).resolve().parents[1]


def dummy(cell_name, netlist_name=None):
    cell = gdstk.Cell(cell_name)
    rect(cell, "met1", 0, 0, 1, 1)
    netlist = Subcircuit(netlist_name or cell_name, ["A"])
    return Drawn(cell, netlist, {"A": [("met1", (0, 0, 1, 1))]})


@pytest.fixture
def scratch_registry():
    saved = dict(registry.VARIANTS)
    yield registry.VARIANTS
    registry.VARIANTS.clear()
    registry.VARIANTS.update(saved)


def command(*args):
    return subprocess.run(
        [sys.executable, "-m", "rastercells.build", *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=300,
    )


# unknown variant
def test_unknown_variant_fails(tmp_path):
    result = command(tmp_path, "no_such_variant")
    assert result.returncode != 0
    assert "unknown variant no_such_variant" in result.stderr
    assert not any(tmp_path.iterdir())


# cell and subcircuit names
def test_dummy_variant_builds(tmp_path, scratch_registry):
    registry.variant("dummy_good")(lambda: dummy("dummy_good"))
    build.build("dummy_good", tmp_path)
    assert (tmp_path / "gds" / "dummy_good.gds").is_file()
    assert (tmp_path / "spice" / "dummy_good.spice").read_text() == ".subckt dummy_good A\n.ends dummy_good\n"
    library = gdstk.read_gds(str(tmp_path / "gds" / "dummy_good.gds"))
    assert [cell.name for cell in library.top_level()] == ["dummy_good"]


def test_cell_named_unlike_its_variant_fails(tmp_path, scratch_registry):
    registry.variant("dummy_variant")(lambda: dummy("dummy_cell"))
    with pytest.raises(build.BuildError, match="variant dummy_variant drew a cell named dummy_cell"):
        build.build("dummy_variant", tmp_path)
    assert not any(tmp_path.iterdir())


def test_cell_named_unlike_its_variant_fails_the_command(tmp_path, scratch_registry, capsys):
    registry.variant("dummy_variant")(lambda: dummy("dummy_cell"))
    assert build.main([str(tmp_path), "dummy_variant"]) != 0
    assert "variant dummy_variant drew a cell named dummy_cell" in capsys.readouterr().err


def test_subcircuit_named_unlike_its_variant_fails(tmp_path, scratch_registry):
    registry.variant("dummy_variant")(lambda: dummy("dummy_variant", "dummy_netlist"))
    with pytest.raises(build.BuildError, match="variant dummy_variant wrote a subcircuit named dummy_netlist"):
        build.build("dummy_variant", tmp_path)


# the command sees the variants that register
def test_command_builds_a_registered_variant(tmp_path):
    # Run the module as python -m does, after registering one more variant.
    script = textwrap.dedent(
        f"""
        import runpy, sys
        from tests.test_build import dummy
        from rastercells import registry
        registry.variant("dummy_command")(lambda: dummy("dummy_command"))
        sys.argv = ["build", {str(tmp_path)!r}, "dummy_command"]
        runpy.run_module("rastercells.build", run_name="__main__")
        """
    )
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "built dummy_command" in result.stdout
    assert (tmp_path / "gds" / "dummy_command.gds").is_file()


def test_command_builds_every_variant(tmp_path):
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert registry.VARIANTS, "no variant is registered"
    for name in registry.VARIANTS:
        assert f"built {name}\n" in result.stdout
        assert (tmp_path / "gds" / f"{name}.gds").is_file()
        assert (tmp_path / "spice" / f"{name}.spice").is_file()


def test_every_variant_is_signed_off():
    # signoff judges only the cells that a configuration lists.
    listed = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        data = tomllib.loads(config.read_text())
        listed.update(data.get("library", {}).get("cells", []))
        listed.update(cell["name"] for cell in data.get("cell", []))
    unlisted = sorted(set(registry.VARIANTS) - listed)
    assert not unlisted, f"no sign-off configuration lists {', '.join(unlisted)}"
