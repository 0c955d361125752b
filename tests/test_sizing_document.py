import re
from pathlib import Path

from tisko.sizing import report, size

COMMITTED = Path("doc/sizing.rst")


def test_committed_sizing_document_is_current(tmp_path):
    written = tmp_path / "sizing.rst"
    assert report.main(["--predicted", str(size.PREDICTED), "--out", str(written)]) == 0
    assert written.read_text() == COMMITTED.read_text(), \
        "doc/sizing.rst differs from the built record and predictions; run python -m tisko.sizing.report"


def test_a_stale_copy_differs(tmp_path):
    written = tmp_path / "sizing.rst"
    assert report.main(["--predicted", str(size.PREDICTED), "--out", str(written)]) == 0
    # the first time gain of the document, one digit further on
    stale = re.sub(r"(\d+\.\d+) ps/mV", lambda found: f"{float(found.group(1)) + 0.001:.3f} ps/mV",
                   COMMITTED.read_text(), count=1)
    assert stale != COMMITTED.read_text()
    assert written.read_text() != stale


def test_missing_predictions_fail(tmp_path):
    assert report.main(["--predicted", str(tmp_path / "missing.toml"), "--out", str(tmp_path / "sizing.rst")]) == 1
    assert not (tmp_path / "sizing.rst").exists()


def test_garbled_predictions_fail(tmp_path):
    garbled = tmp_path / "predicted.toml"
    garbled.write_text("[nominal\nalpha = 0.7\n")
    assert report.main(["--predicted", str(garbled), "--out", str(tmp_path / "sizing.rst")]) == 1
