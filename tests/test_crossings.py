"""crossings/table.py: the crossings table from signoff sim's output."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("xtable", ROOT / "crossings" / "table.py")
xtable = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xtable)

LOG = """dc x_ss_cold_1v45 vdd=1.5: v01=1.2, vout_min_v=1.1987, vout_max_v=1.2012
stab x_tt_wcs iload=100u: pm_main_deg=70, pm_deg=48.5, gm_db=12.25, fu_main_hz=6e5
stab x_tt_wcs iload=10m: ngspice stopped: ERROR: stab: VOUT rings after the load kick
dc x_ss_cold_1v45 vdd=1.5 mismatch: v01=1.19..1.21(sigma 0.006)
row phase_margin, missed on the schematic: 48.5 deg (at least 45) at x_tt_wcs
"""


def test_known_log_gives_each_figure_in_its_place():
    runs, rows = xtable.parse(LOG.splitlines())
    assert len(runs) == 3  # the mismatch summary is not a run
    md = xtable.markdown(runs, rows, "make crossings", "abc1234")
    assert "| x_ss_cold_1v45 vdd=1.5 | 1.1987 | 1.2012 |" in md
    # the least margin, not the main loop's alone, in the pm_deg column
    assert "| x_tt_wcs iload=100u | 48.5 | 12.25 | 6e5 |" in md
    assert "Commit: abc1234" in md


def test_a_failed_run_is_kept_as_a_failure():
    runs, rows = xtable.parse(LOG.splitlines())
    md = xtable.markdown(runs, rows, "make crossings", "abc1234")
    assert "| x_tt_wcs iload=10m | FAILED: ngspice stopped: ERROR: stab: VOUT rings" in md
    assert "- phase_margin, missed on the schematic" in md


@pytest.mark.parametrize("text", ["", "garbled output\nwith no run line\n"])
def test_a_log_with_no_run_fails(text):
    with pytest.raises(SystemExit):
        xtable.parse(text.splitlines())


def test_a_shortened_line_is_a_run_not_a_failure():
    runs, _ = xtable.parse(["bias x_tt_bcs: i_min_ua=5.98, t_start_us=0.28, nb_v=0.94 and 12 more"])
    assert runs[0][3] == {"i_min_ua": "5.98", "t_start_us": "0.28", "nb_v": "0.94"}
