import pytest

from kupole.report import ReportError, arc_errors


def item(name, table, ngspice):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": ngspice}


@pytest.mark.parametrize("first, second", [(10.5, 10.2), (10.2, 10.5)])
def test_worst_error_is_the_greater_in_either_order(first, second):
    report = {"checks": {"arcs": {"items": [
        item("INV/tt/delay/A-Y/rise", first, [10.0]),
        item("INV/tt/delay/A-Y/fall", second, [10.0]),
        {"name": "INV/tt/leakage/A", "status": "pass", "text": "no table value"},
    ]}}}
    share, error, _ = arc_errors(report)["INV"]["delay"]
    assert share == pytest.approx(0.05)
    assert error == pytest.approx(0.5)


def test_report_without_arcs_fails():
    with pytest.raises(ReportError, match="no arcs check"):
        arc_errors({"checks": {"liberty": {"items": []}}})


def test_item_without_ngspice_value_fails():
    with pytest.raises(ReportError, match="no ngspice value"):
        arc_errors({"checks": {"arcs": {"items": [item("INV/tt/slew/A-Y/rise", 1.0, [])]}}})
