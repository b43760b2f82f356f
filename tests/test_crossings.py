from pathlib import Path

import pytest

from zarso import crossings, tail_sweep, trim

CASES = Path(__file__).resolve().parent / "cases"
ROWS = {row.name: row for row in crossings.read_rows()}
CORNERS = {corner.name: corner for corner in tail_sweep.read_corners(crossings.CONFIGURATION)}


def output(name, bench="state1", corner="ss_cold"):
    return crossings.parse_output((CASES / name).read_text(), bench, corner)


def judged(name, bench="state1", corner="ss_cold"):
    run = crossings.Run(CORNERS[corner], bench)
    return {each.row.name: each for each in crossings.judge_run(list(ROWS.values()), run, output(name, bench, corner))}


# CROSSING CORNERS

def test_crossings_file_has_the_six_corners():
    expected = {
        "ss_cold": (trim.Die("ss", "high", "high", 1.02, 0.9), (-40.0, 3.0)),
        "ff_hot": (trim.Die("ff", "low", "low", 0.98, 1.1), (85.0, 3.0)),
        "ss_lowc_hot": (trim.Die("ss", "low", "low", 0.98, 0.9), (85.0, 3.0)),
        "ss_lowc_cold": (trim.Die("ss", "low", "low", 0.98, 0.9), (-40.0, 3.6)),
        "ff_highc_hot": (trim.Die("ff", "high", "high", 1.02, 1.1), (85.0, 3.0)),
        "ff_highc_cold": (trim.Die("ff", "high", "high", 1.02, 1.1), (-40.0, 3.6)),
    }
    assert list(CORNERS) == list(expected)
    assert {name: (corner.die, corner.point) for name, corner in CORNERS.items()} == expected


def test_crossings_add_no_die():
    assert len(trim.read_dies()) == 5
    assert {corner.die for corner in CORNERS.values()} <= set(trim.read_dies())


# LIMITS

def test_rows_are_the_binding_rows_of_the_three_benches():
    assert sorted(ROWS) == sorted(f"{kind}{state}" for kind in ("hold", "margin", "freq", "swing", "supply", "startup")
                                  for state in (1, 2))
    assert ROWS["freq2"].figure == "state2.freq_mhz"
    assert (ROWS["freq2"].minimum, ROWS["freq2"].maximum) == (646.8, 673.2)


@pytest.mark.parametrize("row, value, met", [
    ("swing1", 0.999, False), ("swing1", 1.001, True),
    ("supply2", 3.001, False), ("supply2", 2.999, True),
    ("freq1", 529.19, False), ("freq1", 529.21, True), ("freq1", 550.79, True), ("freq1", 550.81, False),
])
def test_figure_past_or_inside_its_limit(row, value, met):
    assert ROWS[row].met([value]) == met


@pytest.mark.parametrize("row, values, worst", [
    ("swing1", [1.2, 0.9], 0.9), ("swing1", [0.9, 1.2], 0.9),
    ("supply1", [2.9, 3.1], 3.1), ("supply1", [3.1, 2.9], 3.1),
    ("freq1", [530.0, 551.0], 551.0), ("freq1", [551.0, 530.0], 551.0),
])
def test_worst_value_is_judged_in_either_order(row, values, worst):
    assert ROWS[row].worst(values) == worst
    assert not ROWS[row].met(values)


def test_range_of_printed_values_is_judged_on_its_worst():
    text = (CASES / "crossings_state1.txt").read_text().replace("swing_v=2.7213", "swing_v=0.95..2.7213")
    text = text.replace("row swing1, met", "row swing1, missed")
    found = crossings.parse_output(text, "state1", "ss_cold")
    assert found.figures["swing_v"] == [0.95, 2.7213]
    run = crossings.Run(CORNERS["ss_cold"], "state1")
    judgements = {each.row.name: each for each in crossings.judge_run(list(ROWS.values()), run, found)}
    assert (judgements["swing1"].value, judgements["swing1"].met) == (0.95, False)


# RUN OUTPUT

def test_healthy_run_meets_every_row():
    judgements = judged("crossings_state1.txt")
    assert sorted(judgements) == ["freq1", "hold1", "startup1", "supply1", "swing1"]
    assert all(each.met for each in judgements.values())
    assert judgements["freq1"].value == 531.11


def test_lost_state_misses_its_rows():
    judgements = judged("crossings_state2_lost.txt", "state2", "ff_hot")
    assert sorted(name for name, each in judgements.items() if not each.met) == ["freq2", "hold2", "startup2"]
    crossings.check_output(output("crossings_state2_lost.txt", "state2", "ff_hot"), 1, "state2")


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingsError, match="no freq_mhz, the figure of row freq1"):
        judged("crossings_state1_no_freq.txt")


@pytest.mark.parametrize("case", ["crossings_state1_garbled.txt", "crossings_state1_failed.txt"])
def test_garbled_or_failed_run_fails(case):
    with pytest.raises(crossings.CrossingsError, match="unparsed"):
        output(case)


def test_garbled_figure_fails():
    text = (CASES / "crossings_state1.txt").read_text().replace("hold_us=2.2", "hold_us=2.2x")
    with pytest.raises(crossings.CrossingsError, match="unparsed figure 'hold_us=2.2x'"):
        crossings.parse_output(text, "state1", "ss_cold")


def test_verdict_other_than_signoff_fails():
    text = (CASES / "crossings_state1.txt").read_text().replace("row swing1, met", "row swing1, missed")
    run = crossings.Run(CORNERS["ss_cold"], "state1")
    with pytest.raises(crossings.CrossingsError, match="swing1 is met"):
        crossings.judge_run(list(ROWS.values()), run, crossings.parse_output(text, "state1", "ss_cold"))


@pytest.mark.parametrize("case, returncode, message", [
    ("crossings_state1.txt", 1, "every row met"),
    ("crossings_state2_lost.txt", 0, "hold2, freq2, startup2 missed"),
])
def test_exit_code_must_follow_the_verdicts(case, returncode, message):
    bench, corner = ("state2", "ff_hot") if "state2" in case else ("state1", "ss_cold")
    with pytest.raises(crossings.CrossingsError, match=message):
        crossings.check_output(output(case, bench, corner), returncode, bench)


def test_schematic_run_fails():
    text = (CASES / "crossings_state1.txt").read_text().replace("Extracted netlists", "Schematic of dual_osc")
    with pytest.raises(crossings.CrossingsError, match="not the extracted netlist"):
        crossings.check_output(crossings.parse_output(text, "state1", "ss_cold"), 0, "state1")


# PENDING

def test_pending_rewrite_keeps_other_rows():
    text = (CASES / "crossings_pending.txt").read_text()
    missed = [each for each in judged("crossings_state2_lost.txt", "state2", "ff_hot").values() if not each.met]
    rewritten = crossings.pending_text(text, crossings.pending_rows(missed))
    lines = rewritten.splitlines()
    kept = [line for line in text.splitlines() if line.split(maxsplit=1)[:1] != ["zarso:crossings"]
            and not line.startswith("zarso:crossings:") and line != crossings.PENDING_SECTION]
    assert all(line in lines for line in kept if line.strip())
    assert not any(line.split(maxsplit=1)[0] == "zarso:crossings" for line in lines if line.strip())
    assert "zarso:crossings:ss_cold:hold1" not in rewritten
    own = lines[lines.index(crossings.PENDING_SECTION) + 1:]
    assert [line.split()[0] for line in own] == [f"zarso:crossings:ff_hot:{name}" for name in
                                                 ("hold2", "freq2", "startup2")]
    assert "state2.hold_us is 0.061 us against at least 2 us at ff_hot" in own[0]


def test_pending_rewrite_without_misses_drops_the_section():
    text = (CASES / "crossings_pending.txt").read_text()
    rewritten = crossings.pending_text(text, [])
    assert crossings.PENDING_SECTION not in rewritten
    assert "\n\n\n" not in rewritten
    assert rewritten.endswith("trim cannot close ff with low R, low C, inductors x0.98 and reference x1.1\n")


# COMMAND

@pytest.fixture
def outputs(tmp_path, monkeypatch):
    """The report and pending list in a scratch folder, with the pending list holding one other row."""
    report, pending, netlist = tmp_path / "crossings.md", tmp_path / "pending", tmp_path / "dual_osc.spice"
    pending.write_text("zarso:verdict:sweep  not yet\nzarso:crossings  crossing corners not yet run outside CI\n")
    netlist.write_text("* dual_osc, extracted by Magic\n")
    monkeypatch.setattr(crossings, "REPORT", report)
    monkeypatch.setattr(crossings, "PENDING", pending)
    monkeypatch.setattr(crossings, "NETLIST", netlist)
    return report, pending


def test_failed_run_writes_nothing(tmp_path, monkeypatch, outputs):
    report, pending = outputs
    before = pending.read_text()

    def fail(run, root, netlist):
        raise crossings.CrossingsError(f"{run.describe()}: unparsed line 'x'")

    monkeypatch.setattr(crossings, "simulate", fail)
    assert crossings.main(["--jobs", "1", "--folder", str(tmp_path / "runs")]) == 1
    assert not report.exists()
    assert pending.read_text() == before


def test_complete_run_writes_report_and_pending(tmp_path, monkeypatch, outputs):
    report, pending = outputs
    healthy = {"state1": output("crossings_state1.txt").figures,
               "state2": {"hold_us": [2.2], "freq_mhz": [660.0], "swing_v": [1.5], "supply_ma": [2.0],
                          "startup_us": [0.2]},
               "margin": {"margin1_ms": [0.5], "margin2_ms": [0.05]}}

    def fake(run, root, netlist):
        figures = healthy[run.bench]
        verdicts = {name: row.met(figures[row.quantity]) for name, row in ROWS.items() if row.bench == run.bench}
        return crossings.Output(figures, verdicts, crossings.EXTRACTED), 1.0

    monkeypatch.setattr(crossings, "simulate", fake)
    assert crossings.main(["--jobs", "2", "--folder", str(tmp_path / "runs")]) == 0
    text = report.read_text()
    assert text.startswith("<!-- Generated by zarso crossings")
    assert "`python3 -m zarso.crossings --jobs 2 --folder " in text
    assert text.count("| margin2 |") == 6 and text.count("**missed**") == 6
    rows = pending.read_text().splitlines()
    assert rows[0] == "zarso:verdict:sweep  not yet"
    assert [row.split()[0] for row in rows[3:]] == [f"zarso:crossings:{name}:margin2" for name in CORNERS]
