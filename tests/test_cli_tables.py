from pathlib import Path

import pytest

from mosaic_gain.cli import main

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "pga2.toml"


def design_with(tmp_path: Path, old: str, new: str) -> Path:
    text = DESIGN.read_text().replace('limits = "../signoff/', f'limits = "{ROOT.as_posix()}/signoff/')
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


def test_spec_prints_the_rule(capsys) -> None:
    assert main(["--design", str(DESIGN), "spec"]) == 0
    out = capsys.readouterr().out

    assert "| bandwidth | ac.bw_mhz | 51 |" in out
    assert "pole at 50.65 MHz or above, rounded up to 51 MHz" in out
    assert out.count("| tt_") == 3


def test_spec_refuses_a_wrong_kit(tmp_path: Path, capsys) -> None:
    design = design_with(tmp_path, 'kit = "sky130"', 'kit = "nokit"')

    assert main(["--design", str(design), "spec"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_tables_refuse_a_wrong_kit_before_simulating(tmp_path: Path, capsys) -> None:
    design = design_with(tmp_path, 'kit = "sky130"', 'kit = "nokit"')

    assert main(["--design", str(design), "--build", str(tmp_path / "build"), "tables"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("command", ["check-tables", "facts"])
def test_commands_need_built_tables(tmp_path: Path, capsys, command: str) -> None:
    arguments = ["--design", str(DESIGN), "--build", str(tmp_path / "build"), command]
    if command == "facts":
        arguments += ["--doc", str(tmp_path / "doc")]

    assert main(arguments) == 2
    assert "no tables" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_must_be_positive(tmp_path: Path, jobs: str) -> None:
    with pytest.raises(SystemExit) as exit_info:
        main(["--design", str(DESIGN), "--build", str(tmp_path / "build"), "tables", "--jobs", jobs])
    assert exit_info.value.code == 2
