# ==============================================================================
# test_flow.py    Parser of the OpenROAD flow reports
# ==============================================================================

import pytest

from orodic import flow

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-06 1.000000e-09 1.000000e-06 3.001000e-06  50.0%
------------------------------------------------------------------------
Total                4.000000e-06 1.000000e-06 2.000000e-06 {total} 100.0%
                            57.1%        14.3%        28.6%
"""

DRC = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <cells/>
 <items>
{items} </items>
</report-database>
"""

ITEM = "  <item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>\n"


def write_case(work, setup=(12.5, 14.0), hold=(0.6, 0.12), antennas=0, route=0, drc=0,
               power=(7.5e-06, 7.75e-06), cells=353):
    reports = work / "reports" / flow.DESIGN
    logs = work / "logs" / flow.DESIGN
    for folder in (reports, logs, work / "drc"):
        folder.mkdir(parents=True, exist_ok=True)

    lines = []
    for corner, setup_ns, hold_ns in zip(flow.CORNERS, setup, hold):
        lines += [f"== setup {corner}", f"worst slack max {setup_ns:.4f}",
                  f"== hold {corner}", f"worst slack min {hold_ns:.4f}"]
    lines += ["== electrical", "== cells", f"cells {cells}", "== antennas", f"antenna_nets {antennas}"]
    for corner, watts in zip(flow.CORNERS, power):
        lines += [f"== power {corner} 625.0 ns", POWER.format(total=f"{watts:.6e}")]
    (reports / "6_orodic.rpt").write_text("\n".join(lines) + "\n")

    (reports / "5_route_drc.rpt").write_text(
        "".join(f"  violation type: Short\n    srcs: net{index} net{index + 1}\n" for index in range(route)))
    (logs / "5_2_route.log").write_text(
        f"[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = {route}.\n")
    (work / "drc" / "6_drc.lyrdb").write_text(DRC.format(items=ITEM * drc))
    return reports


def test_known_answer(tmp_path):
    write_case(tmp_path)
    result = flow.figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(12.5)
    assert result["hold_slack_ns"] == pytest.approx(0.12)
    assert result["setup_slack_slow_ns"] == pytest.approx(12.5)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.6)
    assert result["violations"] == 0
    assert result["cells"] == 353
    assert result["controller_power_uw"] == pytest.approx(7.75)


@pytest.mark.parametrize("slack, worst", [((3.0, 5.0), 3.0), ((5.0, 3.0), 3.0), ((-0.2, 0.4), -0.2)])
def test_worst_corner_in_both_orders(tmp_path, slack, worst):
    write_case(tmp_path, setup=slack, hold=slack)
    result = flow.figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(worst)
    assert result["hold_slack_ns"] == pytest.approx(worst)


def test_violations_add_up(tmp_path):
    write_case(tmp_path, antennas=2, route=3, drc=4)
    result = flow.figures(tmp_path)
    assert (result["route_violations"], result["antenna_violations"], result["drc_violations"]) == (3, 2, 4)
    assert result["violations"] == 9


def test_missing_report_fails(tmp_path):
    reports = write_case(tmp_path)
    (reports / "6_orodic.rpt").unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(tmp_path)


def test_missing_drc_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "drc" / "6_drc.lyrdb").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_garbled_slack_fails(tmp_path):
    reports = write_case(tmp_path)
    report = reports / "6_orodic.rpt"
    report.write_text(report.read_text().replace("worst slack min 0.1200", "worst slack min INF"))
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.figures(tmp_path)


def test_missing_section_fails(tmp_path):
    reports = write_case(tmp_path)
    report = reports / "6_orodic.rpt"
    report.write_text(report.read_text().replace("== antennas\nantenna_nets 0\n", ""))
    with pytest.raises(flow.FlowError, match="antennas"):
        flow.figures(tmp_path)


def test_route_count_must_agree_with_log(tmp_path):
    reports = write_case(tmp_path, route=2)
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError, match="violations"):
        flow.figures(tmp_path)


def test_failed_flow_prints_no_figure(tmp_path, capsys):
    assert flow.main(["--reports-only", "--work", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out
