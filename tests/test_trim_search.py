import shutil

import pytest

from lismon import cycle, sequenced, spice
from lismon.measure import MeasureError

# vout ramps in time through the held value at the read instant, so a read at any other instant
# shifts every trial by several codes' worth
RAMP = 0.1e6

DECK = """trim search on a held output that is a known function of the code
.param vdd=1.08 vddd=1.08 en=1 en0=1 ten=10n pre=0 clp=0 trk=1 slp=0 code=32 iph=0 iph2=0 tstep=1u
+ trelease=1 thold=1 tready=2
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
bheld vout 0 v={{{held}}} + {ramp:g} * (time - {read:g})
rload vout 0 1k
.include {control}
.end
"""

CURVES = {
    "bending down": lambda code: 0.45 + 0.006 * code - 0.00004 * code ** 2,
    "bending up": lambda code: 0.52 + 0.001 * code + 0.00006 * code ** 2,
    "cubic, a secant from 16 and 48 misses by four codes": lambda code: 0.55 + 0.15 * (code / 63) ** 3,
    "nearly straight": lambda code: 0.5 + 0.0031 * code + 1e-6 * code ** 2,
}

EXPRESSIONS = {
    "bending down": "0.45 + 0.006 * code - 0.00004 * code * code",
    "bending up": "0.52 + 0.001 * code + 0.00006 * code * code",
    "cubic, a secant from 16 and 48 misses by four codes": "0.55 + 0.15 * (code / 63) * (code / 63) * (code / 63)",
    "nearly straight": "0.5 + 0.0031 * code + 1e-6 * code * code",
}


def run_trim(tmp_path, expression):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    read = cycle.product().trim_times()["tread"]
    text = DECK.format(held=expression, ramp=RAMP, read=read, control=cycle.TRIM_CONTROL)
    output = spice.run(text, tmp_path, "trim")
    return sequenced.trim_result(output), output


@pytest.mark.parametrize("name", list(CURVES))
def test_trim_finds_the_nearest_code_on_a_curve(tmp_path, name):
    curve = CURVES[name]
    (code, held), output = run_trim(tmp_path, EXPRESSIONS[name])
    nearest = min(range(64), key=lambda candidate: abs(curve(candidate) - 0.6))
    assert code == nearest
    assert held == pytest.approx(curve(nearest), abs=1e-6)
    assert abs(curve(code + 1) - 0.6) >= abs(held - 0.6) and abs(curve(code - 1) - 0.6) >= abs(held - 0.6)
    assert spice.printed(output, "trim_trials") <= 7


def test_the_secant_alone_would_miss_on_the_cubic():
    curve = CURVES["cubic, a secant from 16 and 48 misses by four codes"]
    secant = round(16 + (0.6 - curve(16)) * 32 / (curve(48) - curve(16)))
    nearest = min(range(64), key=lambda candidate: abs(curve(candidate) - 0.6))
    assert abs(secant - nearest) >= 3


def test_trim_takes_the_top_code_when_no_code_reaches_the_target(tmp_path):
    (code, held), _ = run_trim(tmp_path, "0.4 + 0.002 * code")
    assert code == 63
    assert held == pytest.approx(0.526, abs=1e-6)


def test_trim_takes_code_zero_when_every_code_is_above_the_target(tmp_path):
    (code, _), _ = run_trim(tmp_path, "0.62 + 0.002 * code")
    assert code == 0


@pytest.mark.parametrize("expression", ["0.75 - 0.005 * code", "0.7 - 0.001 * code", "0.5 + 0.004 * abs(code - 40)"])
def test_trim_fails_on_a_held_output_falling_with_the_code(tmp_path, expression):
    with pytest.raises(MeasureError):
        run_trim(tmp_path, expression)


@pytest.mark.parametrize("text", ["trim_code = 12\n", "trim_code = 64\ntrim_held_v = 0.6\n",
                                  "trim_code = 2.5\ntrim_held_v = 0.6\n", "trim_code = 12\ntrim_held_v = x\n"])
def test_trim_result_refuses_a_garbled_output(text):
    with pytest.raises(MeasureError):
        sequenced.trim_result(text)
