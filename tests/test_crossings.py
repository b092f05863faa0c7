"""Crossing-corner table from signoff sim logs."""

import pytest

from amacorrelator import crossings

LOG = """trips ss_hot_low: por_rise_v=0.84835..0.84835
row vcc_good_rise, met on the schematic: 2.913164 V (at least 2.75, at most 3) at ss_hot_low; 2 values from 2.9132 to 2.9132
row vcc_good_fall_mismatch, met on the schematic: 2.84114 V (at least 2.7) at ss_hot_low sample 2; 2 values from 2.8411 to 2.8441
row psrr_50m, missed on the schematic: 28.5 dB (at least 30) at ss_hot_low
row correlation, met on the schematic: 0.9997 (at least 0.9) at ss_hot_low
Not a sign-off.
"""


def test_log_rows_with_their_limits_and_status():
    rows = crossings.read_log(LOG, "ss_hot_low")
    assert rows["vcc_good_rise"] == (2.913164, "V", "at least 2.75, at most 3", True)
    assert rows["vcc_good_fall_mismatch"][0] == pytest.approx(2.84114)
    assert rows["psrr_50m"] == (28.5, "dB", "at least 30", False)
    assert rows["correlation"] == (0.9997, "", "at least 0.9", True)


@pytest.mark.parametrize("text", [
    LOG.replace("at ss_hot_low;", "at ff_hot_low;", 1),
    LOG + "row noise, met on the schematic: 0.2x mV (at most 1) at ss_hot_low\n",
])
def test_row_from_another_corner_or_garbled_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(text, "ss_hot_low")


def logs(folder, corners, benches=("trips",)):
    folder.mkdir(exist_ok=True)
    for bench in benches:
        for corner in corners:
            (folder / f"{bench}.{corner}.log").write_text(LOG.replace("ss_hot_low", corner))
    return folder


def test_table_marks_missed_and_absent_figures(tmp_path):
    figures, failed = crossings.collect(logs(tmp_path / "logs", crossings.CORNERS[:4]))
    assert "trips at ff_wcs_passives" in failed
    assert "startup at ss_hot_low" in failed
    text = crossings.table(figures)
    assert "   * - psrr_50m (at least 30, dB)\n     - 28.5 (missed)" in text
    assert "   * - correlation (at least 0.9)\n" in text
    assert text.rstrip().endswith("- no figure")
    assert text.count("   * - ") == 5


def test_write_replaces_only_the_marked_figures(tmp_path):
    document = tmp_path / "crossings.rst"
    document.write_text(f"Intro\n\n{crossings.BEGIN}\n\nold table\n\n{crossings.END}\n\nClosing text\n")
    figures, failed = crossings.collect(logs(tmp_path / "logs", crossings.CORNERS))
    crossings.write(document, figures, failed)
    text = document.read_text()
    assert text.startswith("Intro\n") and text.endswith("Closing text\n")
    assert "old table" not in text and "2.913" in text


def test_document_without_markers_or_logs_without_rows_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(crossings.CrossingError):
        crossings.collect(tmp_path / "empty")
    document = tmp_path / "plain.rst"
    document.write_text("no markers\n")
    figures, failed = crossings.collect(logs(tmp_path / "logs", crossings.CORNERS))
    with pytest.raises(crossings.CrossingError):
        crossings.write(document, figures, failed)
