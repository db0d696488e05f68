import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import wiring  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases')
SCRIPT = os.path.join(os.path.dirname(__file__), '..', 'benches', 'wiring.py')


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def run(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          env=env)


def test_values():
    assert wiring.value('1.5f') == pytest.approx(1.5e-15)
    assert wiring.value('9.9512e-16') == pytest.approx(9.9512e-16)
    assert wiring.value('2MEG') == pytest.approx(2e6)
    assert wiring.value('3pF') == pytest.approx(3e-12)
    for bad in ('1.2.3f', 'f1', '', 'x'):
        with pytest.raises(wiring.WiringError):
            wiring.value(bad)


def test_known_answer():
    # inp: 100 + 50 + 10 fF (its self-capacitor and the other cell's left out); inn: 120 + 40
    # + 10 fF; r3 the largest r, rb7 (38 fF + 14 fF to clkc) the largest rb
    f = dict(wiring.figures(read('wiring_known.spice')))
    assert f['y2p_wiring_ff'] == pytest.approx(160)
    assert f['y2n_wiring_ff'] == pytest.approx(170)
    assert f['y2_imbalance_pct'] == pytest.approx(6.25)
    assert f['r_wiring_ff'] == pytest.approx(45)
    assert f['r_slice'] == 3
    assert f['rb_wiring_ff'] == pytest.approx(52)
    assert f['rb_slice'] == 7
    assert f['rb_clkc_ff'] == pytest.approx(16)


def test_other_order():
    # inp and inn exchanged, the slices reversed: the same imbalance, the worst slices move
    f = dict(wiring.figures(read('wiring_swapped.spice')))
    assert f['y2p_wiring_ff'] == pytest.approx(170)
    assert f['y2n_wiring_ff'] == pytest.approx(160)
    assert f['y2_imbalance_pct'] == pytest.approx(6.25)
    assert f['r_wiring_ff'] == pytest.approx(45)
    assert f['r_slice'] == 6
    assert f['rb_wiring_ff'] == pytest.approx(46)
    assert f['rb_slice'] == 8


def test_script_prints():
    out = run(os.path.join(CASES, 'wiring_known.spice'))
    assert out.returncode == 0
    assert 'y2_imbalance_pct = 6.25\n' in out.stdout
    assert 'rb_slice = 7\n' in out.stdout


@pytest.mark.parametrize('name', ['wiring_missing_net.spice', 'wiring_garbled.spice',
                                  'wiring_other_cell.spice', 'no_such_file.spice'])
def test_bad_input_fails(name):
    out = run(os.path.join(CASES, name))
    assert out.returncode != 0
    assert ' = ' not in out.stdout


def test_no_netlist_fails():
    env = {k: v for k, v in os.environ.items() if k != 'SIGNOFF_NETLIST'}
    out = run(env=env)
    assert out.returncode != 0
    assert out.stdout == ''
