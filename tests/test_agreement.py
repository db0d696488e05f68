"""Tests of the agreement bench's figures (benches/agreement.py), on the model alone: no
transistor run. The row's limit is read from signoff/paudem.toml."""
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import agreement                # noqa: E402
import model                    # noqa: E402

IDEAL = ROOT / "model" / "ideal.params"
START = 28                      # the transistor run's start-up clocks, about


def histogram_limit():
    config = tomllib.loads((ROOT / "signoff/paudem.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == "agreement_histogram"]
    assert len(rows) == 1
    assert rows[0]["figure"] == "agreement.histogram_distance_pct"
    return rows[0]["max"]


# ---- the figures on known code streams ----

def test_distance_of_disjoint_streams_is_100():
    assert agreement.histogram_distance_pct([4] * 256, [5] * 256) == pytest.approx(100.0)


def test_distance_known_answer_in_both_orders():
    # shares 0.25 / 0.5 / 0.25 of codes 3, 4, 5 against all 4s: half of 0.25 + 0.5 + 0.25
    wide, narrow = [3, 4, 4, 5] * 64, [4] * 256
    assert agreement.histogram_distance_pct(wide, narrow) == pytest.approx(50.0)
    assert agreement.histogram_distance_pct(narrow, wide) == pytest.approx(50.0)
    # 4 and 5 at 0.35 / 0.65 against 0.5 / 0.5: 15 %
    a = [4] * 35 + [5] * 65
    b = [4] * 50 + [5] * 50
    assert agreement.histogram_distance_pct(a, b) == pytest.approx(15.0)
    assert agreement.histogram_distance_pct(b, a) == pytest.approx(15.0)


def test_distance_ignores_order_within_a_stream():
    a = [3, 4, 5, 6, 4, 5, 5, 4]
    assert agreement.histogram_distance_pct(a, sorted(a)) == 0.0


def test_mean_code_error_known_answer_in_both_orders():
    # mean codes 4.65 and 4.6: 0.05 of a code, a code 25 % of full scale
    a = [4] * 35 + [5] * 65
    b = [4] * 40 + [5] * 60
    assert agreement.mean_code_error_pct(a, b) == pytest.approx(1.25)
    assert agreement.mean_code_error_pct(b, a) == pytest.approx(1.25)


@pytest.mark.parametrize("bad", [[], [4, 9, 5], [4, -1], [4, 4.5], [4, "x"], [4, None],
                                 [4, float("nan")], [4, True]])
def test_garbled_codes_fail(bad):
    with pytest.raises(agreement.AgreementError):
        agreement.histogram_distance_pct(bad, [4, 5])
    with pytest.raises(agreement.AgreementError):
        agreement.histogram_distance_pct([4, 5], bad)
    with pytest.raises(agreement.AgreementError):
        agreement.mean_code_error_pct(bad, [4, 5])


# ---- the model against itself at the bench's DC input ----

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agreement")
    model.build(folder)
    return folder


def nominal(folder, name, **changes):
    """The ideal loop with the OTAs of the typical corner's nominal block runs, rounded."""
    values = dict(a0_1=1780.0, a0_2=1830.0, fu1=42.2e6, fu2=34.5e6, sr1=55e6, sr2=99e6,
                  cp1=0.3e-12, cp2=0.2e-12, swing1=0.8, swing2=0.78)
    values.update(changes)
    return model.write_params(IDEAL, folder / name, **values)


def dac2_scaled(factor):
    p = model.read_params(IDEAL)
    return {f"c2{side}_{k}": p[f"c2{side}_{k}"] * factor for side in "pn" for k in range(1, 9)}


def codes(params, folder):
    return agreement.model_codes(params, folder, START)


def test_input_is_off_a_code_level():
    level = 4 + agreement.DC_INPUT / 0.2
    assert abs(level - round(level)) > 0.25


def test_nominal_model_mean_code(build):
    got = codes(nominal(build, "nominal.params"), build)
    assert len(got) == 256
    assert sum(got) / 256 == pytest.approx(4.65, abs=0.01)
    assert len(set(got)) >= 2


def test_nominal_passes_against_itself_with_dac2_one_percent_off(build):
    base = codes(nominal(build, "nominal.params"), build)
    off = codes(nominal(build, "dac2_off.params", **dac2_scaled(1.01)), build)
    assert agreement.histogram_distance_pct(base, off) < histogram_limit()
    assert agreement.mean_code_error_pct(base, off) < 0.5


def test_cs2_doubled_fails_the_histogram_row(build):
    base = codes(nominal(build, "nominal.params"), build)
    broken = codes(nominal(build, "cs2_doubled.params", cs2=2e-12), build)
    assert agreement.histogram_distance_pct(base, broken) > histogram_limit()
    assert agreement.histogram_distance_pct(broken, base) > histogram_limit()
    # the mean code alone does not see it
    assert agreement.mean_code_error_pct(base, broken) < 0.5
