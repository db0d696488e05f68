"""Extracted wiring of the flash array's y2, r and rb nets, from its netlist's capacitors."""
import os
import re
import sys

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6,
         'g': 1e9, 't': 1e12}
NUMBER = re.compile(r'^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$')
SLICES = range(1, 9)


class WiringError(Exception):
    pass


def value(token):
    m = NUMBER.match(token.lower())
    if not m:
        raise WiringError(f'not a capacitance: {token!r}')
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def lines(text):
    """Logical lines: continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+') and out:
            out[-1] += ' ' + line[1:]
        else:
            out.append(line)
    return out


def net_caps(text, cell='flash'):
    """Each net's capacitance in the subcircuit: the sum of the capacitors on it (F)."""
    caps, inside, found = {}, False, False
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == '.subckt':
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == '.ends':
            inside = False
        elif inside and head.startswith('c'):
            if len(words) < 4:
                raise WiringError(f'capacitor without a value: {line!r}')
            a, b, c = words[1], words[2], value(words[3])
            if c < 0:
                raise WiringError(f'negative capacitance: {line!r}')
            if a != b:
                caps[a] = caps.get(a, 0.0) + c
                caps[b] = caps.get(b, 0.0) + c
    if not found:
        raise WiringError(f'no subcircuit {cell}')
    return caps


def coupling(text, a, b, cell='flash'):
    """The capacitance between two nets of the subcircuit (F)."""
    total, inside = 0.0, False
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == '.subckt':
            inside = len(words) > 1 and words[1] == cell
        elif head == '.ends':
            inside = False
        elif inside and head.startswith('c') and {words[1], words[2]} == {a, b}:
            total += value(words[3])
    return total


def largest(caps, prefix):
    """The largest of prefix1..prefix8 (F) and its slice."""
    missing = [f'{prefix}{k}' for k in SLICES if f'{prefix}{k}' not in caps]
    if missing:
        raise WiringError('no capacitance on ' + ', '.join(missing))
    k = max(SLICES, key=lambda k: caps[f'{prefix}{k}'])
    return caps[f'{prefix}{k}'], k


def figures(text):
    caps = net_caps(text)
    for net in ('inp', 'inn'):
        if caps.get(net, 0.0) <= 0:
            raise WiringError(f'no capacitance on {net}')
    cp, cn = caps['inp'], caps['inn']
    r, kr = largest(caps, 'r')
    rb, krb = largest(caps, 'rb')
    clkc = max(coupling(text, f'rb{k}', 'clkc') for k in SLICES)
    return [
        ('y2p_wiring_ff', cp * 1e15),
        ('y2n_wiring_ff', cn * 1e15),
        ('y2_imbalance_pct', 100 * abs(cp - cn) / min(cp, cn)),
        ('r_wiring_ff', r * 1e15),
        ('r_slice', kr),
        ('rb_wiring_ff', rb * 1e15),
        ('rb_slice', krb),
        ('rb_clkc_ff', clkc * 1e15),
    ]


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get('SIGNOFF_NETLIST', '')
    try:
        if not path:
            raise WiringError('no netlist: give a path or set SIGNOFF_NETLIST')
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            raise WiringError(f'cannot read {path}: {e}')
        out = figures(text)
    except WiringError as e:
        print(f'wiring: {e}; no figure printed', file=sys.stderr)
        return 1
    # y2_imbalance_pct: |C(inp) - C(inn)| over the smaller; each net's wiring is the sum of its
    # extracted capacitors, to ground and to every other net
    for name, v in out:
        print(f'{name} = {v:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
