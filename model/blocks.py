# ----------------------------------------------------------------------------------------------
# blocks.py: the model's block runs, netlist reading and fits
# ----------------------------------------------------------------------------------------------
import math
import os
import re
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


class RunError(RuntimeError):
    """A block run that failed or left output the model cannot read."""


# ---- the netlist -------------------------------------------------------------------------

def read_cells(path):
    """Subcircuits of a SPICE netlist: {name: {'ports': [...], 'lines': [[tokens]]}}."""
    try:
        text = open(path).read()
    except OSError as e:
        raise RunError(f"cannot read netlist {path}: {e.strerror}")
    lines, cells, cur = [], {}, None
    for raw in text.splitlines():
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        t = line.split()
        if not t or t[0].startswith('*'):
            continue
        key = t[0].lower()
        if key == '.subckt':
            cur = cells.setdefault(t[1].lower(), {'ports': [p.lower() for p in t[2:]], 'lines': []})
        elif key == '.ends':
            cur = None
        elif cur is not None:
            cur['lines'].append([x.lower() for x in t])
    return cells


def cell(cells, name):
    """One subcircuit, flattened; inner nets named INSTANCE_NET as extraction names them."""
    if name not in cells:
        raise RunError(f"netlist holds no subcircuit {name}")
    return {'ports': cells[name]['ports'], 'lines': _flat(cells, name, {}, '')}


def _flat(cells, name, nets, prefix):
    """Lines of subcircuit name with its ports mapped by nets and its own nets prefixed."""
    c = cells[name]
    def net(n):
        return nets.get(n, prefix + n if n not in ('0', 'gnd!') else n)
    out = []
    for t in c['lines']:
        plain = [x for x in t[1:] if '=' not in x]
        sub = plain[-1] if plain else None
        if t[0].startswith('x') and sub in cells:
            ports = cells[sub]['ports']
            actual = plain[:-1]
            if len(actual) != len(ports):
                raise RunError(f"netlist: {t[0]} gives {len(actual)} nets to {sub}'s {len(ports)} ports")
            inner = prefix + t[0] + '_'
            out += _flat(cells, sub, {p: net(a) for p, a in zip(ports, actual)}, inner)
        elif t[0][0] in 'xcr':
            k = 4 if t[0][0] == 'x' else 2  # nets of a kit device (up to 4) or of a c/r element
            mapped = [net(x) if i < k and '=' not in x and x not in KIT_MODELS else x
                      for i, x in enumerate(t[1:])]
            out.append([prefix + t[0] if prefix else t[0]] + mapped)
        else:
            out.append(t)
    return out


KIT_MODELS = ('npn13g2', 'rppd', 'rhigh', 'rsil', 'cap_cmim', 'sg13_hv_nmos', 'sg13_lv_nmos',
              'cparasitic')


def is_schematic(cells):
    """True when pasq_core is the schematic (it instantiates pasq_quad), not an extraction."""
    core = cell_lines(cells, 'pasq_core')
    return any(t[0].startswith('x') and t[-1] == 'pasq_quad' for t in core)


def cell_lines(cells, name):
    if name not in cells:
        raise RunError(f"netlist holds no subcircuit {name}")
    return cells[name]['lines']


def hbt_units(c):
    """Units of each npn13G2 device, keyed by (collector, base, emitter) nets."""
    out = {}
    for t in c['lines']:
        if len(t) >= 6 and t[0].startswith('x') and t[5] == 'npn13g2':
            k = tuple(t[1:4])
            out[k] = out.get(k, 0) + 1
    return out


def elements(c, model, a, b=None):
    """Instance lines of a 3-terminal kit device (resistor, or cap_cmim with 2) joining a, b."""
    found = []
    for t in c['lines']:
        if not t[0].startswith('x'):
            continue
        if model in t[3:5]:
            nodes, m = (t[1:3], t[3]) if t[3] == model else (t[1:4], t[4])
            if m != model:
                continue
            ends = set(nodes[:2])
            if (b is None and a in ends) or ends == {a, b}:
                found.append(t)
    return found


def net_capacitance(c, net, partner=None):
    """Extracted capacitance of net in its half circuit (F), partner's counted twice."""
    total = 0.0
    for t in c['lines']:
        if t[0].startswith('c') and len(t) >= 4 and net in t[1:3]:
            other = t[2] if t[1] == net else t[1]
            v = spice_number(t[3])
            total += 2 * v if other == partner else v
    return total


SCALE = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15}


def spice_number(s):
    m = re.fullmatch(r'([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*', s.lower())
    if not m:
        raise RunError(f"not a number: {s}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


# ---- ngspice -----------------------------------------------------------------------------

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=12
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


class Runner:
    """Writes and runs the decks in one folder, with the corner's header and cells."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        pdk = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
        with open(os.path.join(folder, '.spiceinit'), 'w') as f:
            f.write(SPICEINIT.format(pdk=pdk))

    def run(self, name, body):
        deck = os.path.join(self.folder, name + '.sp')
        with open(deck, 'w') as f:
            f.write(f"PASQ model block run: {name}\n.include {self.header}\n.include {self.netlist}\n")
            f.write(body)
            f.write("\n.end\n")
        log = os.path.join(self.folder, name + '.log')
        with open(log, 'w') as out:
            rc = subprocess.call(['ngspice', '-b', deck], cwd=self.folder, stdout=out,
                                 stderr=subprocess.STDOUT)
        text = open(log).read()
        if rc != 0:
            raise RunError(f"{name}.sp: ngspice exit status {rc} (see {log})")
        # gmin stepping's 'Warning: singular matrix' is none (row counts catch short sweeps)
        for bad in ('Error', 'error:', 'simulation(s) aborted', 'Timestep too small',
                    'iteration limit', 'no such vector'):
            if bad in text:
                raise RunError(f"{name}.sp: '{bad}' in {log}")
        return text

    def data(self, name):
        """A wrdata file of the folder as (header, rows), through the dc bench's reader."""
        from transfer import read_blocks  # measure/ is on the path (run.py)
        try:
            return read_blocks(os.path.join(self.folder, name))
        except ValueError as e:
            raise RunError(str(e))


def echoed(text, names):
    """Figures a deck echoed as `name = number`; every one of names must be there."""
    out = {}
    for m in re.finditer(r'^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$', text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    for n in names:
        if n not in out or not math.isfinite(out[n]):
            raise RunError(f"block run did not give {n}")
    return out


# ---- unit ----------------------------------------------------------------------------------

UNIT = """* one unit: base at 1.0 V, collector 0.4 V above it (a quad device's Vcb), emitter current
* forced; ce shorts the emitter for AC. 10 uA .. 1 mA, then AC at 100 uA and 2 uA: the base
* node (Cpi + Cmu), the collector node (Cmu + Ccs) and the substrate's share of it (Ccs).
vb b 0 dc 1.0 ac 0
vc c 0 dc 1.4 ac 0
vs s 0 dc 0
xq c b e s npn13G2 Nx=1
ie e 0 dc 100u
ce e 0 1
.control
set wr_singlescale
set wr_vecnames
dc ie 10u 1m 10u
let vbe = v(b) - v(e)
let ic = -i(vc)
let ib = -i(vb)
wrdata gummel.dat vbe ic ib
destroy $curplot
foreach iu 100u 2u
  alter ie dc = $iu
  alter @vb[acmag] = 1
  ac lin 1 1g 1g
  let cb = imag(-i(vb)) / (2 * pi * 1e9)
  echo "cb_$iu = $&cb"
  alter @vb[acmag] = 0
  alter @vc[acmag] = 1
  ac lin 1 1g 1g
  let cc = imag(-i(vc)) / (2 * pi * 1e9)
  let ccs = imag(i(vs)) / (2 * pi * 1e9)
  echo "cc_$iu = $&cc"
  echo "ccs_$iu = $&ccs"
  alter @vc[acmag] = 0
end
.endc
"""


def fit_unit(vbe, ic, ib, lo=20e-6, hi=400e-6):
    """(nvt, i_s, r, beta): Vbe = nVT ln(Ic/I_S) + r (Ic + Ib) over lo..hi, beta at 100 uA."""
    ie = ic + ib
    m = (ie >= lo) & (ie <= hi)
    if np.count_nonzero(m) < 5:
        raise RunError("unit run: too few points in the fit range")
    a = np.column_stack([np.log(ic[m]), ie[m], np.ones(np.count_nonzero(m))])
    (nvt, r, c0), *_ = np.linalg.lstsq(a, vbe[m], rcond=None)
    i_s = math.exp(-c0 / nvt)
    beta = float(np.interp(100e-6, ie, ic / ib))
    if not (0.015 < nvt < 0.04 and 0 <= r < 1e3 and beta > 1):
        raise RunError(f"unit fit out of range: nVT {nvt:.4g} V, r {r:.4g} Ohm, beta {beta:.4g}")
    return nvt, i_s, r, beta


# ---- converters and balance ------------------------------------------------------------------

def fit_converter(v, u):
    """V = p0 + p1 2 atanh(u) + p2 u by least squares; returns (p0, p1, p2, worst residual in u)."""
    a = np.column_stack([np.ones_like(u), 2 * np.arctanh(u), u])
    (p0, p1, p2), *_ = np.linalg.lstsq(a, v, rcond=None)
    if not (p1 > 0 and p2 > 0):
        raise RunError(f"converter fit: non-positive slope terms p1 {p1:.4g}, p2 {p2:.4g}")
    # residual expressed in u: dV/du = 2 p1 / (1 - u^2) + p2
    res = (v - a @ np.array([p0, p1, p2])) / (2 * p1 / (1 - u * u) + p2)
    return p0, p1, p2, float(np.max(np.abs(res)))


def balance_gamma(x_c, diff):
    """gamma of a quad pair's loop: diff crosses zero at x_c = gamma / (1 + gamma)."""
    s = np.sign(diff)
    k = np.flatnonzero(s[:-1] * s[1:] < 0)
    if k.size != 1:
        raise RunError(f"balance run: {k.size} zero crossings of the pair's output, need one")
    i = k[0]
    t = diff[i] / (diff[i] - diff[i + 1])
    x0 = x_c[i] + t * (x_c[i + 1] - x_c[i])
    return x0 / (1 - x0)
