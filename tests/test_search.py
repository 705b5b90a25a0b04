# ----------------------------------------------------------------------
# test_search.py   Sub-space search on toy solves
# ----------------------------------------------------------------------

import functools
import io
import re
import sys
import tomllib
from pathlib import Path

import pytest

from gwaith_posy import gp, search
from gwaith_posy.blocks import ota

CASES = Path(__file__).resolve().parent / "cases" / "search"

# The toy solves are imported by module name, so that worker processes
# can unpickle them.
sys.path.insert(0, str(CASES))
import search_solves as toy  # noqa: E402

LOADS = ["l2.moderate1", "l2.moderate2"]

HAND_WRITTEN = """\
# ----------------------------------------------------------------------
# toy.toml   A hand-written block file
# ----------------------------------------------------------------------

vdd_v = [1.62, 1.8, 1.98]

[conditions]
cl_pf = 1.0
"""

LATER = """
[layout]
fingers = 4
"""


def run(pairs, solve, loads=LOADS, **options):
    options.setdefault("jobs", 2)
    options.setdefault("progress", io.StringIO())
    return search.search({"input_pair": list(pairs), "loads": list(loads)}, solve, **options)


def outcome_of(pairs, solve, **options):
    outcome = run(pairs, solve, **options)
    return outcome.combination["input_pair"], outcome.combination["loads"]


# ----------------------------------------------------------------------
# Enumeration
# ----------------------------------------------------------------------

def test_combinations_come_in_a_fixed_order():
    admissible = {"input_pair": ["l1.weak", "l2.weak"], "loads": ["l3.moderate1", "l3.strong1"]}

    assert list(search.enumerate_combinations(admissible)) == [
        {"input_pair": "l1.weak", "loads": "l3.moderate1"},
        {"input_pair": "l1.weak", "loads": "l3.strong1"},
        {"input_pair": "l2.weak", "loads": "l3.moderate1"},
        {"input_pair": "l2.weak", "loads": "l3.strong1"},
    ]


@pytest.mark.parametrize("admissible", [
    {},
    {"input_pair": []},
    {"input_pair": "l1.weak"},
    {"input_pair": ["l1.weak", "l1.weak"]},
    {"input_pair": ["l9.weak"]},
])
def test_garbled_admissible_lists_fail(admissible):
    with pytest.raises(search.SearchError):
        list(search.enumerate_combinations(admissible))


# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [["l1.weak", "l2.weak", "l3.weak"],
                                   ["l3.weak", "l2.weak", "l1.weak"]])
@pytest.mark.parametrize("loads", [LOADS, LOADS[::-1]])
def test_least_objective_wins_in_either_order(pairs, loads):
    outcome = run(pairs, toy.unequal, loads=loads)

    assert outcome.combination == {"input_pair": "l2.weak", "loads": "l2.moderate1"}
    assert outcome.objective == pytest.approx(10.0e-6)
    assert outcome.gate_area == 40.0
    assert (outcome.feasible, outcome.infeasible, outcome.combinations) == (6, 0, 6)


@pytest.mark.parametrize("pairs", [["l1.moderate1", "l2.moderate1"],
                                   ["l2.moderate1", "l1.moderate1"]])
def test_smaller_area_wins_just_inside_the_window(pairs):
    assert outcome_of(pairs, toy.tied) == ("l2.moderate1", "l2.moderate1")


@pytest.mark.parametrize("pairs", [["l1.moderate1", "l3.moderate1"],
                                   ["l3.moderate1", "l1.moderate1"]])
def test_least_objective_wins_just_past_the_window(pairs):
    assert outcome_of(pairs, toy.tied) == ("l1.moderate1", "l2.moderate1")


def test_a_mapping_result_is_read_like_a_record():
    assert outcome_of(["l1.weak", "l2.weak"], toy.as_mapping) == ("l2.weak", "l2.moderate1")


# ----------------------------------------------------------------------
# Infeasible and failing solves
# ----------------------------------------------------------------------

def test_infeasible_combinations_keep_their_reasons_and_never_win():
    outcome = run(["l1.weak", "l2.weak", "l3.weak"], toy.partly_infeasible,
                  infeasible=(search.Infeasible, toy.ToyInfeasible))

    assert outcome.combination == {"input_pair": "l1.weak", "loads": "l2.moderate1"}
    assert (outcome.feasible, outcome.infeasible) == (2, 4)
    assert outcome.reasons == (
        search.ReasonGroup("undecided", "M3 node below the common-mode bound", 2),
        search.ReasonGroup("undecided", "phase margin below N degrees", 2))


def test_an_exception_not_named_infeasible_stops_the_search():
    with pytest.raises(toy.ToyInfeasible, match="common-mode"):
        run(["l1.weak", "l3.weak"], toy.partly_infeasible)


def test_no_feasible_combination_names_the_count():
    with pytest.raises(search.SearchError, match="none of the 4 combinations is feasible") as caught:
        run(["l1.weak", "l2.weak"], toy.never_feasible,
            infeasible=(search.Infeasible, toy.ToyInfeasible))

    assert "     2  undecided  gain below N dB" in str(caught.value)
    assert "     2  undecided  swing below N V" in str(caught.value)


def test_a_crashing_solve_names_its_combination():
    with pytest.raises(ValueError, match="singular matrix") as caught:
        run(["l1.weak"], toy.crashes)

    assert any("input_pair=l1.weak" in note for note in caught.value.__notes__)


def test_a_result_that_is_not_a_number_fails():
    with pytest.raises(search.SearchError, match="objective = nan"):
        run(["l1.weak"], toy.not_a_number)


@pytest.mark.parametrize("options", [{"jobs": 0}, {"jobs": 1.5}, {"every": 0},
                                     {"infeasible": "Infeasible"}])
def test_bad_options_fail(options):
    with pytest.raises(search.SearchError):
        run(["l1.weak"], toy.unequal, **options)


# ----------------------------------------------------------------------
# Pruning, determinism and progress
# ----------------------------------------------------------------------

def test_pruned_subspaces_are_counted_and_never_solved():
    outcome = run(["l1.weak", "l2.weak", "l1.strong2"], toy.refuses_strong,
                  loads=LOADS + ["l2.strong2"],
                  keep=lambda group, name: not name.endswith("strong2"))

    assert outcome.pruned == 9 - 4
    assert outcome.combinations == 4
    assert outcome.combination == {"input_pair": "l2.weak", "loads": "l2.moderate1"}


def test_pruning_every_subspace_of_a_group_fails():
    with pytest.raises(search.SearchError, match="no sub-space for loads"):
        run(["l1.weak"], toy.unequal, keep=lambda group, name: group != "loads")


def test_one_and_two_workers_choose_alike():
    admissible = {"input_pair": ["l1.moderate1", "l2.moderate1", "l3.moderate1"],
                  "loads": ["l1.weak", "l2.weak", "l3.weak"]}
    outcomes = [search.search(admissible, toy.grid, jobs=jobs, progress=io.StringIO())
                for jobs in (1, 2)]

    assert outcomes[0] == outcomes[1]
    assert outcomes[0].combination == {"input_pair": "l1.moderate1", "loads": "l2.weak"}
    assert outcomes[0].reasons == (search.ReasonGroup("undecided", "diagonal N", 3),)


def test_progress_lines_come_every_count_and_at_the_end():
    stream = io.StringIO()
    run(["l1.weak", "l2.weak", "l3.weak"], toy.unequal, progress=stream, every=4)
    lines = stream.getvalue().splitlines()
    done = [line for line in lines if " done, " in line]

    assert lines[0] == "search: 6 combinations of 2 groups on 2 workers, 0 pruned"
    assert [line.split()[1] for line in done] == ["4", "6"]
    assert "6 feasible, best 1.0000e-05 A, gate area 40" in done[-1]
    assert lines[-1].startswith("search: chose input_pair=l2.weak loads=l2.moderate1")


def test_progress_goes_to_standard_error_by_default(capsys):
    run(["l1.weak"], toy.unequal, progress=None)

    assert "search: chose input_pair=l1.weak" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Generated section
# ----------------------------------------------------------------------

def written(tmp_path, extra=None):
    path = tmp_path / "toy.toml"
    path.write_text(HAND_WRITTEN)
    outcome = run(["l1.weak", "l2.weak", "l3.weak"], toy.partly_infeasible,
                  infeasible=(search.Infeasible, toy.ToyInfeasible))
    search.write_choice(path, "toy", outcome, extra)
    return path, outcome


def test_the_choice_reads_back_and_keeps_the_hand_written_part(tmp_path):
    extra = {"corners": ["tt", "ss_cold"], "pieces": {"tt": {"M1": 3, "M3": 1}}}
    path, outcome = written(tmp_path, extra)
    path.write_text(path.read_text() + LATER)
    search.write_choice(path, "toy", outcome, extra)
    text = path.read_text()
    choice = search.read_choice(path)

    assert text.startswith(HAND_WRITTEN + "\n" + search.BEGIN)
    assert text.endswith(search.END + "\n" + LATER)
    assert text.count(search.BEGIN) == 1
    assert tomllib.loads(text)["conditions"] == {"cl_pf": 1.0}
    assert choice.block == "toy"
    assert choice.extra == extra
    assert choice.outcome == search.Outcome(**{**outcome.__dict__, "result": None})


def test_a_hand_written_key_inside_the_choice_table_is_refused(tmp_path):
    path, outcome = written(tmp_path)
    path.write_text(path.read_text() + "stray = 1\n")

    with pytest.raises(search.ChoiceError, match="adds keys"):
        search.write_choice(path, "toy", outcome)


@pytest.mark.parametrize("extra", [{"block": "other"}, {"margin": float("inf")},
                                   {"pieces": {"tt": object()}}])
def test_an_extra_that_cannot_be_written_fails(tmp_path, extra):
    path, outcome = written(tmp_path)
    before = path.read_text()

    with pytest.raises(search.ChoiceError):
        search.write_choice(path, "toy", outcome, extra)
    assert path.read_text() == before


def test_writing_into_a_missing_block_file_fails(tmp_path):
    _, outcome = written(tmp_path)

    with pytest.raises(search.ChoiceError, match="missing"):
        search.write_choice(tmp_path / "absent.toml", "toy", outcome)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("\nobjective ", "\nobjectiv "),
    lambda text: text.replace('"l1.weak"', '"l9.weak"'),
    lambda text: text.replace("count   = 2", "count   = 3", 1),
    lambda text: text.replace("feasible     = 2", "feasible     = two"),
    lambda text: text.replace(search.END, ""),
    lambda text: text + search.BEGIN + "\n",
    lambda text: text.replace(search.BEGIN, "").replace(search.END, ""),
])
def test_a_garbled_or_missing_section_fails(tmp_path, change):
    path, _ = written(tmp_path)
    path.write_text(change(path.read_text()))

    with pytest.raises(search.ChoiceError):
        search.read_choice(path)


def test_a_missing_block_file_fails(tmp_path):
    with pytest.raises(search.ChoiceError, match="missing"):
        search.read_choice(tmp_path / "absent.toml")


# ----------------------------------------------------------------------
# Staged search
# ----------------------------------------------------------------------

WEAK   = ["l1.weak", "l2.weak", "l3.weak", "l4.weak", "l5.weak"]
LOAD_2 = ["l2.weak", "l2.moderate1", "l2.moderate2", "l2.strong1", "l2.strong2"]


def run_staged(pairs, typical, full, carried, loads=LOADS, **options):
    options.setdefault("jobs", 2)
    options.setdefault("progress", io.StringIO())
    admissible = {"input_pair": list(pairs), "loads": list(loads)}
    return search.staged(admissible, typical, full, carried, **options)


def with_log(tmp_path, solve):
    """SOLVE logging its calls, and a reader of the combinations solved."""
    log = tmp_path / "full.log"

    def solved():
        return log.read_text().splitlines() if log.exists() else []
    return functools.partial(toy.logged, solve, str(log)), solved


def test_neighbours_of_a_corner_box_and_an_inner_box():
    assert search.neighbours("l1.weak") == ["l1.moderate1", "l2.weak"]
    assert search.neighbours("l5.strong2") == ["l4.strong2", "l5.strong1"]
    assert search.neighbours("l3.moderate2") == ["l2.moderate2", "l3.moderate1",
                                                 "l3.strong1", "l4.moderate2"]


@pytest.mark.parametrize("name", ["l6.weak", "l3.medium", "l3", "l3.weak.x", "", None])
def test_neighbours_of_an_unknown_name_fail(name):
    with pytest.raises(search.SearchError, match="not a sub-space name"):
        search.neighbours(name)


@pytest.mark.parametrize("entries, order", [
    ({0: (12.0, 30.0), 1: (10.0, 40.0), 2: (11.0, 20.0)}, [1, 2]),
    ({0: (11.0, 20.0), 1: (10.0, 40.0), 2: (12.0, 30.0)}, [1, 0]),
    ({0: (10.0, 20.0), 1: (10.0 * 1.000999, 10.0)}, [1, 0]),
    ({0: (10.0 * 1.000999, 10.0), 1: (10.0, 20.0)}, [0, 1]),
    ({0: (10.0, 20.0), 1: (10.0 * 1.001001, 5.0)}, [0, 1]),
    ({0: (10.0 * 1.001001, 5.0), 1: (10.0, 20.0)}, [1, 0]),
    ({3: (10.0, 10.0), 1: (10.0, 10.0)}, [1, 3]),
])
def test_ranking_follows_the_tie_rule_then_the_index(entries, order):
    assert search.ranked(entries, 2) == order


@pytest.mark.parametrize("pairs", [["l1.weak", "l2.weak", "l3.weak"],
                                   ["l3.weak", "l2.weak", "l1.weak"]])
@pytest.mark.parametrize("loads", [LOADS, LOADS[::-1]])
def test_the_best_typical_combinations_are_carried(tmp_path, pairs, loads):
    full, solved = with_log(tmp_path, toy.unequal)
    staged = run_staged(pairs, toy.unequal, full, 3, loads=loads)

    assert set(solved()[:3]) == {"input_pair=l2.weak loads=l2.moderate1",
                                 "input_pair=l3.weak loads=l2.moderate1",
                                 "input_pair=l1.weak loads=l2.moderate1"}
    assert staged.record["corner_programs"] == staged.record["carried"] == 3
    assert staged.outcome.combination == {"input_pair": "l2.weak", "loads": "l2.moderate1"}
    assert (staged.outcome.feasible, staged.outcome.combinations) == (6, 6)


def test_fewer_feasible_combinations_than_carried_are_all_carried():
    staged = run_staged(["l1.weak", "l2.weak"], toy.partly_infeasible, toy.unequal, 8)

    assert staged.record["carried"] == 2
    assert staged.outcome.reasons == (search.ReasonGroup("undecided", "phase margin below N degrees", 2),)


@pytest.mark.parametrize("pairs, carried", [
    (["l1.moderate1", "l2.moderate1"], "input_pair=l2.moderate1 loads=l2.moderate1"),
    (["l2.moderate1", "l1.moderate1"], "input_pair=l2.moderate1 loads=l2.moderate1"),
    (["l1.moderate1", "l3.moderate1"], "input_pair=l1.moderate1 loads=l2.moderate1"),
    (["l3.moderate1", "l1.moderate1"], "input_pair=l1.moderate1 loads=l2.moderate1"),
])
def test_a_tie_goes_to_the_smaller_area_only_inside_the_window(tmp_path, pairs, carried):
    full, solved = with_log(tmp_path, toy.tied)
    staged = run_staged(pairs, toy.tied, full, 1)

    assert solved()[0] == carried
    assert search.describe(staged.outcome.combination) == carried
    assert staged.record["moves"] == 0


@pytest.mark.parametrize("full, failed", [(toy.corner_infeasible, 1), (toy.corner_worse, 0)])
def test_the_corners_can_reverse_the_typical_ranking(full, failed):
    staged = run_staged(["l1.weak", "l2.weak", "l3.weak"], toy.unequal, full, 2)

    assert staged.outcome.combination == {"input_pair": "l3.weak", "loads": "l2.moderate1"}
    assert staged.outcome.objective == pytest.approx(11.0e-6)
    assert staged.outcome.reasons == ()
    assert staged.record["corner_infeasible"] == failed


def test_the_moves_walk_two_boxes_and_stop(tmp_path):
    full, solved = with_log(tmp_path, toy.bowl)
    staged = run_staged(WEAK, toy.slope, full, 1, loads=["l2.strong1"])

    assert staged.outcome.combination == {"input_pair": "l3.weak", "loads": "l2.strong1"}
    assert staged.outcome.objective == pytest.approx(10.0e-6)
    assert [line.split()[0] for line in solved()] == [
        "input_pair=l1.weak", "input_pair=l2.weak", "input_pair=l3.weak", "input_pair=l4.weak"]
    assert (staged.record["moves"], staged.record["passes"]) == (2, 3)


def test_the_moves_never_solve_a_combination_twice(tmp_path):
    full, solved = with_log(tmp_path, toy.bowl)
    staged = run_staged(WEAK, toy.slope, full, 1, loads=LOAD_2)
    record = staged.record

    assert staged.outcome.combination == toy.BOWL
    assert len(solved()) == len(set(solved())) == 13
    assert (record["moves"], record["passes"], record["move_programs"]) == (5, 4, 12)
    assert record["programs"] == (record["typical_programs"] + record["corner_programs"]
                                  + record["move_programs"]) == 25 + 1 + 12


def test_the_moves_never_enter_a_pruned_box(tmp_path):
    full, solved = with_log(tmp_path, toy.bowl)
    staged = run_staged(WEAK, toy.slope, full, 1, loads=["l2.strong1"],
                        keep=lambda group, name: name != "l3.weak")

    assert staged.outcome.combination["input_pair"] == "l2.weak"
    assert staged.outcome.pruned == 1
    assert not any("l3.weak" in line for line in solved())


def test_running_out_of_passes_fails():
    with pytest.raises(search.SearchError, match="still moved after 2 passes"):
        run_staged(WEAK, toy.slope, toy.bowl, 1, loads=["l2.strong1"], passes=2)


def test_one_and_two_workers_stage_alike():
    outcomes = [run_staged(WEAK, toy.slope, toy.bowl, 2, loads=LOAD_2, jobs=jobs)
                for jobs in (1, 2)]

    assert outcomes[0] == outcomes[1]


def test_no_feasible_combination_at_the_corners_names_the_reasons():
    with pytest.raises(search.SearchError, match="none of the 4 combinations carried") as caught:
        run_staged(["l1.weak", "l2.weak", "l3.weak"], toy.unequal, toy.never_feasible, 4,
                   infeasible=(search.Infeasible, toy.ToyInfeasible))

    assert "     3  undecided  gain below N dB" in str(caught.value)
    assert "     1  undecided  swing below N V" in str(caught.value)


def test_no_feasible_combination_at_typical_fails():
    with pytest.raises(search.SearchError, match="none of the 4 combinations is feasible at typ"):
        run_staged(["l1.weak", "l2.weak"], toy.never_feasible, toy.unequal, 2,
                   infeasible=(search.Infeasible, toy.ToyInfeasible))


@pytest.mark.parametrize("typical, full, stage", [(toy.crashes, toy.unequal, "typical"),
                                                  (toy.unequal, toy.crashes, "corner")])
def test_a_crashing_staged_solve_names_its_combination_and_stage(typical, full, stage):
    with pytest.raises(ValueError, match="singular matrix") as caught:
        run_staged(["l1.weak"], typical, full, 1)

    assert any("input_pair=l1.weak" in note and f"the {stage} stage" in note
               for note in caught.value.__notes__)


@pytest.mark.parametrize("options", [{"carried": 0}, {"carried": -1}, {"carried": True},
                                     {"carried": 1.5}, {"carried": "8"}, {"passes": 0}])
def test_bad_staged_options_fail(options):
    options = {"carried": 1, **options}
    with pytest.raises(search.SearchError, match="must be a positive count"):
        run_staged(["l1.weak"], toy.unequal, toy.unequal, **options)


def test_the_staged_progress_names_each_stage():
    stream = io.StringIO()
    run_staged(WEAK, toy.slope, toy.bowl, 1, loads=["l2.strong1"], progress=stream)
    lines = stream.getvalue().splitlines()

    assert lines[0] == ("search: 5 combinations of 2 groups on 2 workers, 0 pruned, "
                        "best 1 carried to the corners")
    assert "search: typical, 5 of 5 done, 5 feasible, best 8.0000e-05 A" in lines[1]
    assert "search: corners, 1 of 1 done, 1 feasible, best 3.0000e-05 A" in lines[2]
    assert lines[-2] == "search: pass 3 done, 0 moves, 3 move solves so far"
    assert lines[-1].startswith("search: chose input_pair=l3.weak loads=l2.strong1")


def test_the_staged_choice_and_record_read_back(tmp_path):
    path = tmp_path / "toy.toml"
    path.write_text(HAND_WRITTEN)
    staged = run_staged(["l1.weak", "l2.weak", "l3.weak"], toy.partly_infeasible, toy.unequal,
                        2, infeasible=(search.Infeasible, toy.ToyInfeasible))
    search.write_choice(path, "toy", staged.outcome, staged.record)
    choice = search.read_choice(path)

    assert choice.extra == staged.record
    assert choice.outcome == search.Outcome(**{**staged.outcome.__dict__, "result": None})
    assert staged.outcome.result == toy.unequal(staged.outcome.combination)


# ----------------------------------------------------------------------
# Kinds of failure
# ----------------------------------------------------------------------

KINDED     = ["l1.weak", "l2.weak", "l3.weak", "l4.weak", "l5.weak", "l1.moderate1"]
WITH_KINDS = (gp.Infeasible, toy.ToyInfeasible)

CONFLICT = "the constraints conflict, the least excess is N in log space"
MISSED   = "condition NAME is in the program, yet the design misses ROW there by N"

KINDED_REASONS = (
    search.ReasonGroup("conflict", CONFLICT, 4,
                       (("gbw", 4), ("fingers_nf1", 2), ("gm_M3", 2), ("ic_M1", 2)), (0.05, 0.25)),
    search.ReasonGroup("missed", MISSED, 2, (("gbw@tt", 1), ("offset_3sigma@tt@1.62", 1))),
    search.ReasonGroup("undecided", "SLSQP stopped after N iterations", 2,
                       (("current", 2), ("dc_gain", 2))),
    search.ReasonGroup("undecided", "the M3 node has no operating point", 2),
)


def test_the_kinds_are_those_of_the_engine():
    assert search.KINDS == gp.KINDS


@pytest.mark.parametrize("pairs", [KINDED, KINDED[::-1]])
def test_kinds_rows_and_excess_survive_the_workers(pairs):
    outcome = run(pairs, toy.kinded, infeasible=WITH_KINDS)

    assert (outcome.feasible, outcome.infeasible) == (2, 10)
    assert outcome.combination["input_pair"] == "l1.moderate1"
    assert outcome.reasons == KINDED_REASONS
    assert search.kind_counts(outcome.reasons) == {"conflict": 4, "missed": 2, "undecided": 4}


@pytest.mark.parametrize("excesses", [(0.3, 0.1, 0.2), (0.1, 0.2, 0.3), (0.2, 0.3, 0.1)])
def test_grouping_takes_the_excess_range_in_any_order(excesses):
    reasons = [search.Reason("conflict", "rows conflict", ("gbw",) if excess < 0.25 else ("gbw", "ratio"),
                             excess) for excess in excesses]
    reasons.insert(1, search.Reason("undecided", "stopped", ()))
    reasons.insert(2, search.Reason("conflict", "box conflict", ("ratio",), 0.7))

    assert search.grouped(reasons) == (
        search.ReasonGroup("conflict", "rows conflict", 3, (("gbw", 3), ("ratio", 1)), (0.1, 0.3)),
        search.ReasonGroup("conflict", "box conflict", 1, (("ratio", 1),), (0.7, 0.7)),
        search.ReasonGroup("undecided", "stopped", 1))


def test_a_failure_without_a_kind_is_undecided_and_keeps_numbers_in_names():
    error = toy.ToyInfeasible("offset_3sigma at tt@1.62 is 12.5 mV, -0.3 below M10's bound of 1e-05.")

    assert search.reason_of(error) == search.Reason(
        "undecided", "offset_3sigma at tt@1.62 is N mV, N below M10's bound of N.", ())


class OddKind(Exception):
    kind = "maybe"


@pytest.mark.parametrize("error, words", [
    (gp.Infeasible("the constraints conflict", ["gbw@tt"], gp.CONFLICT), "no finite least excess"),
    (gp.Infeasible("the constraints conflict", ["gbw@tt"], gp.CONFLICT, float("nan")),
     "no finite least excess"),
    (OddKind("stopped"), "not one of conflict, missed, undecided"),
])
def test_a_garbled_failure_fails(error, words):
    with pytest.raises(search.SearchError, match=words):
        search.reason_of(error)


def kinded_staged(tmp_path):
    path = tmp_path / "toy.toml"
    path.write_text(HAND_WRITTEN)
    staged = run_staged(KINDED, toy.kinded, toy.kinded, 1, infeasible=WITH_KINDS)
    search.write_choice(path, "toy", staged.outcome, staged.record)
    return path, staged


def test_the_staged_record_counts_the_typical_stage_by_kind(tmp_path):
    path, staged = kinded_staged(tmp_path)
    choice = search.read_choice(path)

    assert staged.outcome.reasons == KINDED_REASONS
    assert [staged.record[f"typical_{kind}"] for kind in search.KINDS] == [4, 2, 4]
    assert staged.outcome.feasible == 2
    assert choice.extra == staged.record
    assert choice.outcome == search.Outcome(**{**staged.outcome.__dict__, "result": None})


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('kind         = "conflict"', 'kind         = "certain"'), "kind"),
    (lambda text: text.replace('kind         = "conflict"\n', ""), "garbled"),
    (lambda text: text.replace("[0.05, 0.25]", "[0.25, 0.05]"), "least_excess"),
    (lambda text: text.replace("[0.05, 0.25]", "[0.05]"), "least_excess"),
    (lambda text: text.replace("[0.05, 0.25]", '["low", "high"]'), "least_excess"),
    (lambda text: text.replace("least_excess = [0.05, 0.25]\n", ""), "least_excess"),
    (lambda text: text.replace('kind    = "missed"\n', 'kind    = "missed"\nleast_excess = [0.1, 0.2]\n'),
     "least_excess"),
    (lambda text: re.sub(r"(\ngbw +=) 4", r"\1 5", text), "rows"),
    (lambda text: re.sub(r'(\n"gbw@tt" +=) 1', r"\1 0", text), "rows"),
    (lambda text: re.sub(r'(\n"gbw@tt" +=) 1', r'\1 "once"', text), "rows"),
    (lambda text: text.replace(f'message = "{MISSED}"', f'message = "{MISSED}"\nweight  = 1'), "garbled"),
    (lambda text: re.sub(r"(typical_conflict +=) 4", r"\1 5", text), "typical_conflict"),
    (lambda text: text.replace('kind    = "undecided"\nmessage = "the M3', 'message = "the M3'),
     "before they carried a kind"),
    (lambda text: text.replace("SLSQP stopped after N iterations", "the M3 node has no operating point"),
     "repeated"),
])
def test_a_garbled_reason_fails(tmp_path, change, words):
    path, _ = kinded_staged(tmp_path)
    text = path.read_text()
    garbled = change(text)
    assert garbled != text
    path.write_text(garbled)

    with pytest.raises(search.ChoiceError, match=words):
        search.read_choice(path)


@pytest.mark.parametrize("error, reason", [
    (gp.Infeasible("condition tt@1.62 is in the program, yet the design misses offset_3sigma there "
                   "by 0.0123", ["offset_3sigma@tt@1.62"], gp.MISSED),
     search.Reason("missed", MISSED, ("offset_3sigma@tt@1.62",))),
    (gp.Infeasible("the design has no operating point at tt: no operating point of the tail at tt "
                   "between 0.2 and 1.8 V", ["operating_point@tt"], gp.MISSED),
     search.Reason("missed", "the design has no operating point at NAME: no operating point of "
                   "the tail at NAME between N and N V", ("operating_point@tt",))),
    (gp.Infeasible("corner iteration ran out after 12 programs", ["tt", "tt@1.62"], gp.UNDECIDED),
     search.Reason("undecided", "corner iteration ran out after N programs", ())),
    (gp.Infeasible("the constraints conflict, the least excess is 0.0321 in log space",
                   ["gm_M1@tt", "gbw@tt@1.62", "fingers_nf1"], gp.CONFLICT, 0.0321),
     search.Reason("conflict", CONFLICT, ("fingers_nf1", "gbw", "gm_M1"), 0.0321)),
    (ota.BlockError("no model of gm of M1 at ss in l2.weak"),
     search.Reason("undecided", "no model of gm of M1 at ss in l2.weak", ())),
])
def test_the_ota_failures_reach_the_search_with_their_kinds(monkeypatch, error, reason):
    monkeypatch.setitem(ota.CONTEXT, "conditions", {"tt": None, "tt@1.62": None, "ff_1v62_hot": None})

    assert search.reason_of(ota._short(error)) == reason
