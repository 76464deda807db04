# Kit-table medians per cell

import json
from pathlib import Path

import pytest

from grazespan.kitmedian import read_medians, reference_errors
from grazespan.records import ReportError

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"


def test_medians_by_hand():
    # cell_a: 10%, 20% and 5%, median 10%; cell_b: 20% and 2%, median 11%
    print("kit median: two made-up cells by hand")
    errors = reference_errors(CASES / "reference_made_up.csv")
    assert sorted(errors) == ["cell_a", "cell_b"]
    assert sorted(errors["cell_a"]) == pytest.approx([5.0, 10.0, 20.0])
    assert sorted(errors["cell_b"]) == pytest.approx([2.0, 20.0])


@pytest.mark.parametrize("text,message", [
    ("cell,table,own_ps\na,cell_rise,1\n", "lacks the columns kit_ps"),
    ("cell,table,own_ps,kit_ps\na,cell_rise,fast,1\n", "line 2: unreadable"),
    ("cell,table,own_ps,kit_ps\na,cell_rise,1,0\n", "line 2: the kit's value '0' cannot be compared"),
    ("cell,table,own_ps,kit_ps\n", "holds no entry"),
])
def test_garbled_reference_fails(tmp_path, text, message):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        reference_errors(path)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        reference_errors(tmp_path / "reference.tt.csv")


def test_committed_summary_agrees_with_signoffs_own_median():
    # signoff's report.json of that run gave kit_median_error_ss_100C_1v60_extracted_pct = 13.0878 and
    # ff_n40C_1v95 17.3144; the summary recomputes them from the rounded entries of its CSV
    print("kit median: the committed extraction summary against signoff's own corner figures")
    data = read_medians(PROJECT / "reports" / "sky130_kit_median_extraction.json")
    assert data["corners"]["ss_100C_1v60"]["median_pct"] == pytest.approx(13.0878, abs=0.01)
    assert data["corners"]["ff_n40C_1v95"]["median_pct"] == pytest.approx(17.3144, abs=0.01)


def test_summary_without_a_cell_median_fails(tmp_path):
    data = json.loads((PROJECT / "reports" / "sky130_kit_median_extraction.json").read_text())
    del data["corners"]["ss_100C_1v60"]["cells"]["sky130_fd_sc_hd__inv_1"]["median_pct"]
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="sky130_fd_sc_hd__inv_1 at ss_100C_1v60 lacks its median"):
        read_medians(path)
