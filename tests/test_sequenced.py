import pytest

from lismon import sequenced, spice
from lismon.measure import MeasureError


def test_receiver_line_is_split_from_the_fixture():
    receiver, rest = sequenced.receiver_first("xbuf a b vddd 0 sg13g2_buf_1\nXDUT vdda 0 iin lismon\nc1 a 0 1p\n")
    assert receiver == "XDUT vdda 0 iin lismon"
    assert "xdut" not in rest.lower()
    assert "xbuf" in rest and "c1" in rest


@pytest.mark.parametrize("text", ["xbuf a b vddd 0 sg13g2_buf_1\n", "xdut a lismon\nxdut b lismon\n"])
def test_receiver_line_must_be_single(text):
    with pytest.raises(MeasureError):
        sequenced.receiver_first(text)


def test_sequenced_fixture_has_one_receiver():
    receiver, _ = sequenced.receiver_first(spice.bench_file("sequenced.spice"))
    assert receiver.split()[-1] == "lismon"
