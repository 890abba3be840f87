"""ngspice run helper tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import spice_run  # noqa: E402

GOOD = """divider
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.control
op
echo "out $&v(out)" > out.txt
.endc
.end
"""


def test_runs_decks_at_once(tmp_path):
    runs = [(str(tmp_path / name), name, GOOD) for name in ("first", "second")]
    spice_run.run_decks(runs)
    for name in ("first", "second"):
        words = (tmp_path / name / "out.txt").read_text().split()
        assert float(words[1]) == pytest.approx(0.75)


def test_a_failed_deck_fails_the_runs(tmp_path):
    broken = GOOD.replace("R2 out 0 3k", "R2 out 0 3k\nX1 out nowhere missing_cell")
    runs = [(str(tmp_path / "good"), "good", GOOD), (str(tmp_path / "broken"), "broken", broken)]
    with pytest.raises(spice_run.RunError, match="broken"):
        spice_run.run_decks(runs)


@pytest.mark.parametrize("line", [
    "/work/build/ctrl/wilca_ctrl.vvp: Unable to open input file.",
    "Instance: a.x1.acontroller   Message: Warning: mismatched XSPICE/co-simulator input counts: 31/0.",
    "doAnalyses: TRAN:  Timestep too small; time = 4.58e-07, timestep = 1.25e-20: cause unrecorded.\ntran simulation(s) aborted",
])
def test_a_log_without_a_loaded_controller_or_a_finished_analysis_fails(tmp_path, line):
    print(f"log line: {line.splitlines()[0]}")
    log = tmp_path / "run.log"
    log.write_text("Circuit: whole converter\n" + line + "\nngspice-45 done\n")
    with pytest.raises(spice_run.RunError, match="run failed"):
        spice_run.check_log(str(log), "segment0")


def test_a_clean_log_passes(tmp_path):
    print("log of a finished run")
    log = tmp_path / "run.log"
    log.write_text("Circuit: whole converter\nNo. of Data Rows : 399\nngspice-45 done\n")
    spice_run.check_log(str(log), "segment0")


def test_deck_text_places_the_header_first(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("title line\n.end\n")
    netlist = tmp_path / "n.spice"
    netlist.write_text("* no cells\n")
    text = spice_run.deck_text(str(template), "/project", "/h.spice", str(netlist), ".param a=1")
    assert text.splitlines() == ["title line", ".include /h.spice", f".include {netlist}", ".param a=1",
                                 ".end"]


def test_project_includes_are_inlined(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "outer.inc").write_text(".include $ROOT/bench/inner.inc\nR1 in out 1k\n")
    (tmp_path / "bench" / "inner.inc").write_text(".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    template = tmp_path / "template.sp"
    template.write_text("title\n.include $ROOT/bench/outer.inc\n.include /elsewhere/kit.lib\n.end\n")
    (tmp_path / "n.spice").write_text("* no cells\n")
    text = spice_run.deck_text(str(template), str(tmp_path), "/h.spice", str(tmp_path / "n.spice"))
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in text
    assert "R1 in out 1k" in text
    assert ".include /elsewhere/kit.lib" in text
    assert "$ROOT" not in text and "outer.inc" not in text


def test_a_missing_include_fails(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("title\n.include $ROOT/bench/absent.inc\n.end\n")
    (tmp_path / "n.spice").write_text("* no cells\n")
    with pytest.raises(FileNotFoundError):
        spice_run.deck_text(str(template), str(tmp_path), "/h.spice", str(tmp_path / "n.spice"))


def test_a_missing_netlist_fails(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("title\n.end\n")
    with pytest.raises(FileNotFoundError):
        spice_run.deck_text(str(template), str(tmp_path), "/h.spice", str(tmp_path / "absent.spice"))


def test_a_cell_that_the_run_supplies_is_left_out(tmp_path):
    print("core comes extracted with the run's cells, the channel does not")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "core.sp").write_text("* core\n.subckt core a b\nR1 a b 1k\n.ends core\n")
    (tmp_path / "circuits" / "channel.sp").write_text(".subckt channel a b\nR2 a b 2k\n.ends\n"
                                                     ".subckt core a b\nR3 a b 3k\n.ends\n")
    (tmp_path / "n.spice").write_text("* extracted\n.SUBCKT core a b\nC1 a b 1f\n.ENDS\n")
    template = tmp_path / "template.sp"
    template.write_text("title\n.include $ROOT/circuits/core.sp\n.include $ROOT/circuits/channel.sp\n.end\n")
    text = spice_run.deck_text(str(template), str(tmp_path), "/h.spice", str(tmp_path / "n.spice"))
    assert "R1 a b 1k" not in text
    assert "* circuits/core.sp comes with the cells of the run" in text
    assert "R2 a b 2k" in text and "R3 a b 3k" in text


def test_a_cell_that_the_run_lacks_is_inlined(tmp_path):
    print("the netlist holds other cells only, so core is inlined")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "core.sp").write_text(".subckt core a b\nR1 a b 1k\n.ends core\n")
    (tmp_path / "n.spice").write_text(".subckt bias a b\nR9 a b 9k\n.ends\n")
    template = tmp_path / "template.sp"
    template.write_text("title\n.include $ROOT/circuits/core.sp\n.end\n")
    text = spice_run.deck_text(str(template), str(tmp_path), "/h.spice", str(tmp_path / "n.spice"))
    assert "R1 a b 1k" in text


@pytest.mark.parametrize("netlist, probe", [
    (".subckt core a b\nC1 xphase_state_late 0 1f\n.ends\n", "v(xcore.xphase_state_late)"),
    (".subckt phase_gen a b\nC1 state_late 0 1f\n.ends\n", "v(xcore.xphase.state_late)"),
])
def test_probes_inside_the_core_follow_the_netlist(tmp_path, netlist, probe):
    print(f"v(xcore.xphase.state_late) is written as {probe}")
    (tmp_path / "n.spice").write_text(netlist)
    template = tmp_path / "template.sp"
    template.write_text("title\nwrdata e.txt v(xcore.trk0) v(xcore.xphase.state_late) v(xanalog.xchannel0.top)\n.end\n")
    text = spice_run.deck_text(str(template), str(tmp_path), "/h.spice", str(tmp_path / "n.spice"))
    assert f"wrdata e.txt v(xcore.trk0) {probe} v(xanalog.xchannel0.top)" in text


def test_extracted_net_joins_the_names_below_the_instance():
    assert spice_run.extracted_net("xcore.xphase.state_late") == "xcore.xphase_state_late"
    assert spice_run.extracted_net("xcore.xline1.xgate.plate") == "xcore.xline1_xgate_plate"
    assert spice_run.extracted_net("xcore.trk0") == "xcore.trk0"
