# ==========================================================================
# test_sweep_table.py    Sweep runs gathered in one table
# ==========================================================================

import pytest

from dockcoil import sweep_table
from dockcoil.waveform import InputError

LINK = {"trim_phase_signed_deg": -4.5, "coil_pp_ma": 14.9, "tank_beyond_rail_v": 0.12,
        "pd_misreads": 0, "pd_votes": 70, "search_odd_halves": 0, "trim_settle_pct": 0.2}


def tree(root, cases, trim=True, code="14"):
    for case in cases:
        link = root / "link" / "spec" / "link" / case
        link.mkdir(parents=True)
        (link / "run.log").write_text(f"noise\ncode = {code}\ntrim_range = 0\n")
        (link / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in LINK.items()))
        if trim:
            folder = root / "trim" / "spec" / "trim" / case
            folder.mkdir(parents=True)
            (folder / "command.log").write_text("phase_deg = 3.1\nphase_signed_deg = -3.1\ncode = 15\n")


def test_rows_beside_the_model(tmp_path):
    tree(tmp_path, ["ss_hot_l1_0.90u_vdd_1.62", "tt_l1_1.10u_vdd_1.98"])
    rows = sweep_table.gather(tmp_path)
    assert [(row["corner"], row["l1"], row["vdd"]) for row in rows] == [
        ("ss_hot", "0.90u", "1.62"), ("tt", "1.10u", "1.98")]
    assert rows[0]["code"] == 14 and rows[0]["model_code"] == 15
    assert rows[1]["trim_phase_signed_deg"] == -4.5 and rows[1]["model_phase_deg"] == -3.1


def test_missing_trim_run_fails(tmp_path):
    tree(tmp_path, ["tt_l1_1.00u_vdd_1.62"], trim=False)
    with pytest.raises(InputError, match="no trim run"):
        sweep_table.gather(tmp_path)


def test_garbled_code_fails(tmp_path):
    tree(tmp_path, ["tt_l1_1.00u_vdd_1.62"], code="1x")
    with pytest.raises(InputError, match="not a number"):
        sweep_table.gather(tmp_path)


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(InputError, match="no link run"):
        sweep_table.gather(tmp_path)
