from pathlib import Path

import pytest

from sram import waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def test_read_wrdata_columns():
    record = waveform.read_wrdata(CASES / "edges_read.txt")
    assert record.names == ["time", "v(wl)", "v(sae)", "v(q)"]
    assert record.column("V(SAE)").max() == pytest.approx(VDD)


@pytest.mark.parametrize("text", [
    "",
    "time v(wl)\n0 0\n",
    "time v(wl)\n0 0\n1e-9\n",
    "time v(wl)\n0 0\n1e-9 x\n",
])
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path)


def test_read_wrdata_missing_column_and_file(tmp_path):
    record = waveform.read_wrdata(CASES / "edges_read.txt")
    with pytest.raises(waveform.WaveformError):
        record.column("v(bl)")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "absent.txt")
