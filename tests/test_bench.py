from __future__ import annotations

import re
from pathlib import Path

import pytest

from mosaic_gain import bench, kitfacts, noise
from mosaic_gain.spec import Corner, kit_folder
from test_benches import AC_FIGURES, CASES, FLAT, HD3_CUBIC, NOISE_FIGURES, Standin, read_blocks, response_db

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "pga2"
COUPLED = Standin(supply_coupling=3e-3)
SPARE = ".subckt spare A B SUB\nXSPARE A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=10\n.ends\n"


def signoff_folder(tmp_path: Path, standin: Standin = FLAT, temperature: float = 27.0, extra: str = SPARE,
                   header_temperature: float | None = None) -> dict[str, str]:
    """The files and settings that signoff hands a command bench, around the stand-in."""
    folder = tmp_path / "tt"
    folder.mkdir(exist_ok=True)
    lines = kitfacts.corner_models(kit_folder("sky130"), Corner("tt", "tt", 1.5, temperature, None, None))
    simulated = temperature if header_temperature is None else header_temperature
    (folder / "header.spice").write_text("\n".join([*lines, f".temp {simulated:g}", ".param vdd=1.5", ""]))
    (folder / "cells.spice").write_text("\n".join([standin.parameters(), (CASES / "pga2_standin.sp").read_text(),
                                                   extra]))
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": f"{temperature:g}"}


# RUNS
def test_ac_deck_runs_on_the_edited_copy(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path)

    assert bench.main([str(BENCHES / "ac.sp")], environment) == 0
    blocks = read_blocks(capsys.readouterr().out, AC_FIGURES, "stdout")
    assert len(blocks) == 25
    for (code, _), figures in blocks.items():
        assert figures["gain_db"] == pytest.approx(2 + 4 * code + response_db(FLAT, 4e6), abs=0.002)

    folder = Path(environment["SIGNOFF_DIR"])
    deck = (folder / "run" / "run.sp").read_text()
    assert f'.include "{folder / "resistors.spice"}"' in deck
    assert "cells.spice" not in deck
    copy = (folder / "resistors.spice").read_text()
    assert copy.startswith("* cells.spice at 27 C, 1 res_xhigh_po bodies edited, 0 with body noise")
    assert "XSPARE A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=9.95099980864" in copy


def test_noise_option_adds_body_noise(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path)

    assert bench.main([str(BENCHES / "noise.sp"), "--noise"], environment) == 0
    copy = (Path(environment["SIGNOFF_DIR"]) / "resistors.spice").read_text()
    assert "1 res_xhigh_po bodies edited, 1 with body noise" in copy
    assert "fnoise_XSPARE XSPARE.x0.t1 XSPARE.x0.t2 vnoise_XSPARE 1" in copy
    assert "vn_in_nv" in capsys.readouterr().out


def test_noise_sources_printed(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path)

    assert bench.main([str(BENCHES / "noise.sp"), "--noise", "--sources", "4", "0"], environment) == 0
    out = capsys.readouterr().out
    printed = noise.parse(out.splitlines(), "stdout", 4, 0)
    assert list(printed.densities)[:2] in (["RINN", "RINP"], ["RINP", "RINN"])
    assert printed.shares["RINP"] == pytest.approx(50.0, rel=0.01)
    assert printed.total == pytest.approx(read_blocks(out, NOISE_FIGURES, "stdout")[(4, 0)]["vn_in_nv"], rel=1e-5)


def test_noise_sources_of_a_pair_without_summary_fail(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path)

    assert bench.main([str(BENCHES / "noise.sp"), "--noise", "--sources", "4", "3"], environment) == 1
    assert "noise_sources_4_3.raw: ngspice wrote no noise sources" in capsys.readouterr().err


def test_hd3_waveforms_are_judged(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path, Standin(cubic=HD3_CUBIC))

    assert bench.main([str(BENCHES / "hd3_max_gain.sp"), "--hd3-codes", "4", "--loads", "0"], environment) == 0
    blocks = read_blocks(capsys.readouterr().out, ("hd3_dbc", "vout_pp_mv"), "stdout")
    assert list(blocks) == [(4, 0)]
    assert blocks[(4, 0)]["vout_pp_mv"] == pytest.approx(300, rel=0.01)
    assert blocks[(4, 0)]["hd3_dbc"] < -40


def test_hd3_short_of_300_mvpp_fails(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path, Standin(cubic=1000))  # bends over near 220 mVpp

    assert bench.main([str(BENCHES / "hd3_max_gain.sp"), "--hd3-codes", "4", "--loads", "0"], environment) == 1
    assert "outside 300 mVpp +-1%" in capsys.readouterr().err


def test_signoff_start_up_file_is_used(tmp_path, capsys, monkeypatch) -> None:
    startup = tmp_path / "startup"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\necho start-up of signoff\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    environment = signoff_folder(tmp_path, COUPLED) | {"SPICE_USERINIT_DIR": str(startup)}

    assert bench.main([str(BENCHES / "psrr.sp")], environment) == 0
    assert "start-up of signoff" in capsys.readouterr().out
    assert not (Path(environment["SIGNOFF_DIR"]) / "run" / ".spiceinit").exists()


def test_signoff_start_up_folder_without_its_file_fails(tmp_path, capsys, monkeypatch) -> None:
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    environment = signoff_folder(tmp_path) | {"SPICE_USERINIT_DIR": str(tmp_path)}

    assert bench.main([str(BENCHES / "psrr.sp")], environment) == 1
    assert "holds no .spiceinit" in capsys.readouterr().err


# REFUSALS
def test_analysis_at_another_temperature_fails(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path, COUPLED, temperature=125.0, header_temperature=27.0)

    assert bench.main([str(BENCHES / "psrr.sp")], environment) == 1
    assert "an analysis ran at 27 C, but the resistors are edited for 125 C" in capsys.readouterr().err


def test_unknown_resistor_fails_before_ngspice(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path, extra=SPARE.replace("_1p41", "_1p40"))

    assert bench.main([str(BENCHES / "ac.sp")], environment) == 1
    assert "the edit does not know XSPARE (sky130_fd_pr__res_xhigh_po_1p40)" in capsys.readouterr().err
    assert not (Path(environment["SIGNOFF_DIR"]) / "run").exists()


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_TEMP", None, r"\$SIGNOFF_TEMP is not set"),
    ("SIGNOFF_TEMP", "hot", r"\$SIGNOFF_TEMP is 'hot', not a temperature"),
    ("SIGNOFF_TEMP", "nan", r"\$SIGNOFF_TEMP is 'nan', not a temperature"),
    ("SIGNOFF_HEADER", None, r"\$SIGNOFF_HEADER is not set"),
    ("SIGNOFF_HEADER", "absent.spice", "absent.spice: no simulation header"),
    ("SIGNOFF_NETLIST", "absent.spice", "absent.spice: no netlist"),
    ("SIGNOFF_DIR", None, r"\$SIGNOFF_DIR is not set"),
    ("SIGNOFF_CORNER", "", r"\$SIGNOFF_CORNER is not set"),
])
def test_missing_or_garbled_setting_fails(tmp_path, capsys, name, value, message) -> None:
    environment = signoff_folder(tmp_path)
    if value is None:
        del environment[name]
    else:
        environment[name] = value

    assert bench.main([str(BENCHES / "ac.sp")], environment) == 1
    assert re.search(message, capsys.readouterr().err)


def test_missing_deck_fails(tmp_path, capsys) -> None:
    assert bench.main([str(tmp_path / "absent.sp")], signoff_folder(tmp_path)) == 1
    assert "absent.sp: no such bench deck" in capsys.readouterr().err


def test_deck_without_title_fails(tmp_path, capsys) -> None:
    deck = tmp_path / "untitled.sp"
    deck.write_text("vdd VDD 0 dc 1\n.end\n")

    assert bench.main([str(deck)], signoff_folder(tmp_path)) == 1
    assert "the first line is not a title" in capsys.readouterr().err


def test_hd3_codes_need_loads(tmp_path) -> None:
    with pytest.raises(SystemExit):
        bench.main([str(BENCHES / "hd3.sp"), "--hd3-codes", "4"], signoff_folder(tmp_path))


# RS SWITCHES
STANDIN = (CASES / "pga2_standin.sp").read_text()


def without(text: str, instance: str) -> str:
    return "\n".join(line for line in text.splitlines() if line.split()[:1] != [instance])


def test_op_deck_reads_the_rs_switches_of_the_netlist(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path)

    assert bench.main([str(BENCHES / "op.sp")], environment) == 0
    assert capsys.readouterr().out.count("rs_switch_ohm = ") == 8
    deck = (Path(environment["SIGNOFF_DIR"]) / "run" / "run.sp").read_text()
    assert bench.RS_SWITCH_MARKER not in deck
    assert "let rs_switch_gds[0] = @m.xdut.xmsr2.mstandin_nfet[gds] + @m.xdut.xmsr2q.mstandin_pfet[gds]" in deck
    assert "let rs_switch_gds[4] = @m.xdut.xmsr18.mstandin_nfet[gds]\n" in deck


def test_op_deck_without_a_branch_switch_fails_before_ngspice(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path)
    cells = Path(environment["SIGNOFF_NETLIST"])
    cells.write_text(without(cells.read_text(), "XMSR18"))

    assert bench.main([str(BENCHES / "op.sp")], environment) == 1
    assert "has no RS switch XMSR18" in capsys.readouterr().err
    assert not (Path(environment["SIGNOFF_DIR"]) / "run").exists()


def test_switches_with_and_without_their_pfet() -> None:
    switches = bench.rs_switches(STANDIN)

    assert switches[2] == [("XMSR2", "standin_nfet"), ("XMSR2Q", "standin_pfet")]
    assert switches[10] == [("XMSR10", "standin_nfet")]
    assert list(switches) == [2, 6, 10, 14, 18]


def test_continued_switch_line_is_read() -> None:
    text = STANDIN.replace("XMSR14 swnode SEL14 swnode VSS standin_nfet W=8 L=1",
                           "XMSR14 swnode SEL14\n+ swnode VSS standin_nfet\n+ W=8 L=1")

    assert bench.rs_switches(text)[14] == [("XMSR14", "standin_nfet")]


@pytest.mark.parametrize("edit, message", [
    (lambda text: without(text, "XMSR10"), "has no RS switch XMSR10"),
    (lambda text: without(text, "XMSR6"), "has no RS switch XMSR6"),  # XMSR6Q alone is no switch
    (lambda text: text.replace("XMSR14 swnode", "XMSR7 swnode"), "a 7 dB branch, which no code has"),
    (lambda text: text.replace("XMSR14 swnode", "XMSR10 swnode"), "XMSR10 appears twice"),
    (lambda text: text.replace("XMSR2 swnode SEL2 swnode VSS standin_nfet W=2 L=1", "XMSR2 swnode SEL2"),
     "is not an RS switch with four pins and a device"),
    (lambda text: text.replace(".subckt pga2 ", ".subckt pga2_core "), "0 definitions of the subcircuit pga2"),
    (lambda text: text + "\n.subckt pga2 A\n.ends\n", "2 definitions of the subcircuit pga2"),
    (lambda text: text.split(".ends")[0], "the subcircuit pga2 has no .ends"),
])
def test_garbled_switches_fail(edit, message) -> None:
    with pytest.raises(bench.SimulationError, match=re.escape(message)):
        bench.rs_switch_lines(edit(STANDIN))


# CS SWITCHES AND KEEPERS
def test_op_deck_reads_the_cs_switches_and_keepers_of_the_netlist(tmp_path, capsys) -> None:
    environment = signoff_folder(tmp_path)

    assert bench.main([str(BENCHES / "op.sp")], environment) == 0
    out = capsys.readouterr().out
    assert out.count("cs_switch_od_mv = ") == 8 and out.count("cs_keeper_od_mv = ") == 8
    assert bench.CS_SWITCH_MARKER not in (Path(environment["SIGNOFF_DIR"]) / "run" / "run.sp").read_text()


def test_cs_devices_by_code_and_side() -> None:
    devices = bench.cs_devices(STANDIN)

    assert devices["C"][6] == {"N": [("XMSC6N", "standin_switch_nfet")],
                               "P": [("XMSC6P", "standin_switch_nfet"), ("XMSC6PQ", "standin_switch_pfet")]}
    assert devices["K"][10]["N"] == [("XMSK10N", "standin_switch_nfet"), ("XMSK10NQ", "standin_switch_pfet")]
    assert list(devices["K"]) == [2, 6, 10, 14, 18]


def test_cs_switch_across_the_plates_is_read() -> None:
    """The array as it stood before its plates had a level: one switch from plate to plate."""
    text = without(STANDIN, "XMSC2N").replace("XMSC2P swnode", "XMSC2 swnode")

    assert bench.cs_devices(text)["C"][2] == {"": [("XMSC2", "standin_switch_nfet")]}
    assert "let cs_c2 = " in bench.cs_switch_lines(text)


@pytest.mark.parametrize("edit, message", [
    (lambda text: without(without(text, "XMSC10P"), "XMSC10N"), "lacks a CS switch of the 10 dB code"),
    (lambda text: without(text, "XMSK14N"), "lacks a keeper of the 14 dB code on each plate side"),
    (lambda text: without(text, "XMSC6P"), "XMSC6PQ has no nfet beside it"),
    (lambda text: text.replace("XMSC14P swnode", "XMSC7P swnode"), "a 7 dB code, which the stage does not have"),
    (lambda text: text.replace("XMSK18P swnode", "XMSK18N swnode"), "XMSK18N appears twice"),
    (lambda text: text.replace("XMSK2P swnode", "XMSK2 swnode"), "the keeper XMSK2 names no plate side"),
    (lambda text: text.replace("XMSC2N swnode", "XMSC2 swnode"), "a CS switch across its plates and one on a side"),
    (lambda text: text.replace("XMSC10N swnode gxmsc10n swnode VSS standin_switch_nfet", "XMSC10N swnode gxmsc10n"),
     "is not a CS switch or keeper with four pins and a device"),
])
def test_garbled_cs_devices_fail(edit, message) -> None:
    with pytest.raises(bench.SimulationError, match=re.escape(message)):
        bench.cs_switch_lines(edit(STANDIN))


def test_cs_marker_twice_fails() -> None:
    deck = f"* title\n{bench.CS_SWITCH_MARKER}\n{bench.CS_SWITCH_MARKER}\n.end\n"

    with pytest.raises(bench.SimulationError, match="2 lines"):
        bench.fill_switches(deck, STANDIN)


def test_deck_without_the_marker_is_left_alone() -> None:
    assert bench.fill_rs_switches("* title\n.end\n", "no netlist") == "* title\n.end\n"


def test_marker_twice_fails() -> None:
    deck = f"* title\n{bench.RS_SWITCH_MARKER}\n{bench.RS_SWITCH_MARKER}\n.end\n"

    with pytest.raises(bench.SimulationError, match="2 lines"):
        bench.fill_rs_switches(deck, STANDIN)


def test_stage_without_any_rs_switch_shares_one_unswitched_rs() -> None:
    text = "\n".join(line for line in STANDIN.splitlines() if not line.upper().startswith("XMSR"))

    assert bench.rs_switches(text) == {gain: [] for gain in (2, 6, 10, 14, 18)}
    lines = bench.rs_switch_lines(text).splitlines()
    assert lines[2:] == [f"let rs_switch_gds[{index}] = {bench.UNSWITCHED}" for index in range(5)]
