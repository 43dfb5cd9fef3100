import pytest

from flow_reports import ReportError, cells_and_area, corner_slacks, derate_pct, read, route_violations

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 348.
[INFO DRT-0199]   Number of violations = 84.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Short
	srcs: net1 net2
	bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Metal1.Spacing
	srcs: net3
"""

CORNER = """Startpoint: a
           0.77   slack (MET)
worst setup slack slow 0.7683 ns
worst hold slack slow -0.0125 ns
"""

REPORT_LOG = """Cell type report:                       Count       Area
  Fill cell                              5630   19864.05
  Sequential cell                          74    3625.17
  Total                                  6567   32234.63
Design area 12371 um^2 38% utilization.
"""


def test_route_clean():
    assert route_violations(ROUTE_LOG.format(last=0), "") == 0


def test_route_last_iteration_counts():
    assert route_violations(ROUTE_LOG.format(last=3), "") == 3


def test_route_report_listing_more_wins():
    assert route_violations(ROUTE_LOG.format(last=0), DRC_REPORT) == 2


@pytest.mark.parametrize("log, drc", [
    (ROUTE_LOG.format(last=0).replace("Complete detail routing", "Aborted"), ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    (ROUTE_LOG.format(last=0), "something else\n"),
])
def test_route_unfinished_or_garbled_fails(log, drc):
    with pytest.raises(ReportError):
        route_violations(log, drc)


@pytest.mark.parametrize("text, expected", [
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", 5.0),
    ("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n", 3.0),
    ("set_timing_derate -late 1.02\nset_timing_derate -early 0.95\n", 2.0),
    ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -early -net_delay 0.98\n"
     "set_timing_derate -late 1.05\n", 2.0),
])
def test_derate_smallest_side(text, expected):
    assert derate_pct(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.95\n",
    "create_clock -period 13 REF\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late 1.05 [get_cells u1]\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late x1.05\n",
])
def test_derate_missing_partial_or_garbled_fails(text):
    with pytest.raises(ReportError):
        derate_pct(text)


def test_corner_slacks_known_answer():
    assert corner_slacks(CORNER, "slow") == (0.7683, -0.0125)


@pytest.mark.parametrize("text", [
    CORNER.replace("slow", "fast"),
    CORNER.replace("worst hold slack slow -0.0125 ns\n", ""),
    CORNER.replace("-0.0125", "nan?"),
    CORNER + "worst setup slack slow 0.1 ns\n",
])
def test_corner_slacks_missing_garbled_or_repeated_fails(text):
    with pytest.raises(ReportError):
        corner_slacks(text, "slow")


def test_cells_less_fill_and_area():
    assert cells_and_area(REPORT_LOG) == (937, 12371.0)


def test_cells_report_truncated_fails():
    with pytest.raises(ReportError):
        cells_and_area(REPORT_LOG.split("  Total")[0])


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read(str(tmp_path / "5_2_route.log"))
