import pytest

from gavota import MeasurementError
from gavota.ddpm import pulse_train, stream, stream_text, write_expected


@pytest.mark.parametrize("code, text", [
    (0, "0000000000000000"),
    (8, "0101010101010101"),
    (4, "0010001000100010"),
    (2, "0000100000001000"),
    (1, "0000000010000000"),
    (15, "0111111111111111"),
    (9, "0101010111010101"),
    (6, "0010101000101010"),
    (5, "0010001010100010"),
])
def test_frames_typed_by_hand(code, text):
    assert stream_text(code) == text


def test_pulse_trains():
    assert pulse_train(3) == [1, 3, 5, 7, 9, 11, 13, 15]
    assert pulse_train(2) == [2, 6, 10, 14]
    assert pulse_train(1) == [4, 12]
    assert pulse_train(0) == [8]


@pytest.mark.parametrize("code", range(16))
def test_duty_is_code_over_16(code):
    assert sum(stream(code)) == code
    assert stream(code)[0] == 0


def test_reversed_bit_order_differs():
    # Slot k driven by bit tz(k) instead of bit 3 - tz(k)
    for code in range(16):
        reversed_code = int(f"{code:04b}"[::-1], 2)
        if reversed_code != code:
            assert stream(code) != stream(reversed_code)
    assert stream_text(1) != stream_text(8)


def test_every_frame_is_distinct():
    assert len({stream_text(code) for code in range(16)}) == 16


@pytest.mark.parametrize("code", [-1, 16, 3.0, "8", None, True])
def test_bad_code_raises(code):
    with pytest.raises(MeasurementError):
        stream(code)


def test_expected_file(tmp_path):
    path = tmp_path / "expected.txt"
    write_expected(path)
    lines = path.read_text().splitlines()
    assert len(lines) == 16
    assert lines[8] == "0101010101010101"
    assert lines[15] == "0111111111111111"
