"""Decoded-bit listing tests"""

from kilar import bits, measure
from test_measure import BITS_103, receiver_waveform, write_dat


def test_listing_marks_each_flipped_bit(tmp_path):
    period, sent = measure.read_bits(BITS_103)
    waveform = receiver_waveform([600, 998, 900, 1010], 1003, sent, period, flips={10, 30, 50})
    write_dat(tmp_path / "receiver.dat", waveform, measure.RECEIVER_COLUMNS)
    lines = bits.listing(tmp_path / "receiver.dat", BITS_103)
    assert lines[-1] == "3 errors in 60 bits"
    assert lines[3].count("^") == 3
    assert len(lines[1]) == len(lines[2]) == len("sent    ") + 60


def test_listing_of_a_missing_waveform_fails(tmp_path, capsys):
    assert bits.main([str(tmp_path / "receiver.dat"), str(BITS_103)]) == 1
    assert "no such file" in capsys.readouterr().err
