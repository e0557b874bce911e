"""Flow report reading"""

import json

import pytest

from benches.flow import ReportError, read_metrics, read_power, read_violations

METRICS = {
    "finish__timing__setup__ws": 0.0148612,
    "finish__timing__hold__ws": 0.120917,
    "finish__design__instance__area__stdcell": 4637.61,
    "finish__power__total": 0.00295,
}

POWER = """
==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Total                  9.99e-01   9.99e-01   9.99e-01   9.99e-01 100.0%

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.01e-03   1.02e-04   9.64e-08   1.11e-03  57.4%
----------------------------------------------------------------
Total                  1.51e-03   4.19e-04   2.68e-07   1.93e-03 100.0%
                          78.3%      21.7%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.51e-03   1.53e-04   5.32e-08   1.66e-03  56.4%
----------------------------------------------------------------
Total                  2.32e-03   6.28e-04   1.65e-07   2.95e-03 100.0%
                          78.7%      21.3%       0.0%
"""

ROUTE = """\
[INFO DRT-0199]   Number of violations = 86.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""


# Final metrics

def test_metrics_known_answer():
    print("reading final metrics", flush=True)
    figures = read_metrics(json.dumps(METRICS))
    assert figures == {"setup_slack_ns": 0.0148612, "hold_slack_ns": 0.120917, "area_um2": 4637.61}


def test_metrics_keep_a_negative_slack():
    figures = read_metrics(json.dumps(dict(METRICS, **{"finish__timing__setup__ws": -0.0003})))
    assert figures["setup_slack_ns"] == -0.0003


def test_metrics_missing_hold_fails():
    metrics = dict(METRICS)
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(ReportError, match="hold"):
        read_metrics(json.dumps(metrics))


@pytest.mark.parametrize("garbled", ["0.01x", "", None, True, "nan"])
def test_metrics_garbled_slack_fails(garbled):
    with pytest.raises(ReportError):
        read_metrics(json.dumps(dict(METRICS, **{"finish__timing__setup__ws": garbled})))


def test_metrics_infinite_slack_fails():
    text = json.dumps(METRICS).replace("0.0148612", "Infinity")
    with pytest.raises(ReportError):
        read_metrics(text)


def test_metrics_cut_short_fails():
    with pytest.raises(ReportError):
        read_metrics(json.dumps(METRICS)[:40])


# Power report

def test_power_known_answer():
    print("reading the power section", flush=True)
    assert read_power(POWER) == {"slow": 1.93e-03, "fast": 2.95e-03}


def test_power_without_section_fails():
    text = POWER.replace("finish report_power", "finish report_design_area")
    with pytest.raises(ReportError, match="report_power"):
        read_power(text)


def test_power_missing_corner_fails():
    text = POWER[: POWER.index("Corner: fast")]
    with pytest.raises(ReportError, match="fast"):
        read_power(text)


def test_power_garbled_total_fails():
    text = POWER.replace("2.95e-03 100.0%", "2.9Se-03 100.0%")
    with pytest.raises(ReportError, match="fast"):
        read_power(text)


def test_power_missing_total_row_fails():
    text = POWER.replace("Total                  1.51e-03", "Sum                    1.51e-03")
    with pytest.raises(ReportError, match="slow"):
        read_power(text)


# Route log

def test_violations_known_answer():
    print("reading the route log", flush=True)
    assert read_violations(ROUTE) == 3


def test_violations_clean():
    text = ROUTE.replace("= 1.", "= 0.").replace("Found 2 net", "Found 0 net")
    assert read_violations(text) == 0


def test_violations_without_router_count_fails():
    text = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="DRC"):
        read_violations(text)


def test_violations_without_antenna_check_fails():
    text = "\n".join(line for line in ROUTE.splitlines() if "ANT-0002" not in line)
    with pytest.raises(ReportError, match="antenna"):
        read_violations(text)


def test_violations_unfinished_route_fails():
    text = ROUTE.replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(ReportError, match="complete"):
        read_violations(text)


@pytest.mark.parametrize("garbled", ["1.5", "-1", "one", "1e2"])
def test_violations_garbled_count_fails(garbled):
    text = ROUTE.replace("Number of violations = 1.", f"Number of violations = {garbled}.")
    with pytest.raises(ReportError, match="not a count"):
        read_violations(text)
