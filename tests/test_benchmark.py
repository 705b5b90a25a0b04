# ----------------------------------------------------------------------
# test_benchmark.py   Profile tables and budgets of the solve datasheet
# ----------------------------------------------------------------------

import cProfile
import tomllib

import pytest

from gwaith_posy import benchmark, gp


def box():
    program = gp.Program(gp.INTERIOR)
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x ** -1 * y ** -1)
    program.at_most("area", x * y, 4.0)
    program.bound("x_range", x, low=0.1, high=10.0)
    program.bound("y_range", y, low=0.1, high=10.0)
    return program


@pytest.fixture
def profile_file(tmp_path, monkeypatch):
    monkeypatch.setattr(benchmark, "PROFILE", tmp_path / "gp_profile.toml")
    path = tmp_path / "solve.prof"
    profiler = cProfile.Profile()
    profiler.runcall(lambda: [gp.solve(box()) for _ in range(3)])
    profiler.dump_stats(str(path))
    return path


def test_a_profile_gives_the_calls_of_each_function(profile_file):
    rows = {row["function"]: row for row in benchmark.profile_rows(profile_file)}

    assert rows["`gp.solve`"]["calls"] == 3
    assert rows["`gp.solve`"]["seconds"] >= rows["cvxopt `cp`, callbacks included"]["seconds"] - 0.05
    assert rows["`gwaith-posy size ota`, whole"]["calls"] == 0


@pytest.mark.parametrize("content", [None, b"not a profile"])
def test_a_missing_or_garbled_profile_fails(tmp_path, content):
    path = tmp_path / "solve.prof"
    if content is not None:
        path.write_bytes(content)

    with pytest.raises(ValueError, match="cannot be read"):
        benchmark.profile_rows(path)


def test_profiles_and_budgets_are_recorded_and_rendered(profile_file):
    benchmark.record_profile("before", profile_file, "The first run.")
    benchmark.record("kept", {"item": "one", "budget": "1 min", "measured": "3 s", "met": True, "run": "r1"})
    benchmark.record("missed", {"item": "two", "budget": "1 min", "measured": "5 min", "met": False, "run": "r2"})
    table = tomllib.loads(benchmark.PROFILE.read_text())
    text = "\n".join(benchmark.profile_section())

    assert set(table) == {"before", "kept", "missed"}
    assert "The first run." in text and "| `gp.solve` | 3 |" in text
    assert "| one | 1 min | 3 s | yes | r1 |" in text
    assert "| two | 1 min | 5 min | no | r2 |" in text


def test_a_budget_without_its_run_is_refused(profile_file, capsys):
    code = benchmark.main(["--budget", "x", "item", "1 min", "2 s", "yes"])

    assert code == 1 and "--budget needs --run" in capsys.readouterr().err
    assert not benchmark.PROFILE.exists()
