import pytest

from kalora.fallbacks import LogError, count, sections

ANALYSIS = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
GMIN = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]


def fresh(name, events=GMIN):
    return [f"fallback section: fresh {name}", ANALYSIS, "Using KLU as Direct Linear Solver", *events,
            "No. of Data Rows : 1", "fallback section: end"]


def walk(name, reference, events=GMIN):
    return [f"fallback section: walk {name} after {reference}", ANALYSIS, *events, "No. of Data Rows : 64",
            "fallback section: end"]


def counted(lines):
    return count(sections(lines))


def test_first_gmin_stepping_of_fresh_points_and_the_walk_start_are_allowed():
    log = fresh("code0") + fresh("code31") + walk("gray", "code0") + ["step_max_mv = 0.53"]
    assert counted(log) == {"code0": 0, "code31": 0, "gray": 0}


def test_newton_at_the_walk_start_needs_no_gmin_stepping_either():
    assert counted(fresh("start", []) + walk("sweep", "start", [])) == {"start": 0, "sweep": 0}


def test_gmin_stepping_inside_the_walk_counts():
    log = fresh("code0") + walk("gray", "code0", GMIN + GMIN + GMIN)
    assert counted(log)["gray"] == 2


def test_source_stepping_and_transient_op_of_a_fresh_point_count():
    events = [*GMIN[:1], "Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
              "Warning: source stepping failed", "Note: Transient op started",
              "Note: Transient op finished successfully"]
    assert counted(fresh("code63", events)) == {"code63": 2}


def test_a_walk_that_begins_unlike_its_fresh_point_fails():
    with pytest.raises(LogError, match="does not begin"):
        counted(fresh("code0") + walk("gray", "code0", []))


@pytest.mark.parametrize("log, message", [
    ([ANALYSIS] + fresh("code0"), "outside"),
    (fresh("code0")[:-1], "never ended"),
    (fresh("code0") + fresh("code0"), "twice"),
    (fresh("code0") + walk("gray", "code9"), "nowhere"),
    (["fallback section: fresh code0", "fallback section: end"], "holds 0 analyses"),
    (["step_max_mv = 0.5"], "no marked section"),
    (["fallback section: walk gray"], "needs a name"),
    (["fallback section: stone half"], "unknown section kind"),
])
def test_a_log_that_does_not_show_where_each_analysis_ran_fails(log, message):
    with pytest.raises(LogError, match=message):
        counted(log)
