"""Types out an xschem schematic from a device list, for bias_cells.py."""

FET_JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
                 'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
                 'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
    'diode': {'d1': (0, -30), 'd0': (0, 30)},
    'pnp': {'E': (20, -30), 'B': (-20, 0), 'C': (20, 30)},
}


def kind_of(sym):
    if sym.startswith('nfet'):
        return 'nfet'
    if sym.startswith('pfet'):
        return 'pfet'
    if sym.startswith('res'):
        return 'res'
    if sym.startswith('cap'):
        return 'cap'
    if sym == 'diode':
        return 'diode'
    if sym.startswith('pnp'):
        return 'pnp'
    raise ValueError(sym)


def fmt(v):
    if isinstance(v, float):
        return f"{v:g}"
    return str(v)


class Cell:
    def __init__(self, name):
        self.name = name
        self.devices = []
        self.ports = []
        self.texts = []

    def port(self, name, kind):
        self.ports.append((name, kind))

    def add(self, sym, name, pins, x, y, note=None, **par):
        self.devices.append(dict(sym=sym, name=name, pins=pins, x=x, y=y, note=note, par=par))

    def text(self, s, x, y, size=0.3):
        self.texts.append((s, x, y, size))

    def schematic(self):
        out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        label = 0
        for d in self.devices:
            kind = kind_of(d['sym'])
            p = d['par']
            x, y = d['x'], d['y']
            if kind in ('nfet', 'pfet'):
                props = (f"name={d['name']} W={fmt(p['W'])} L={fmt(p['L'])} nf={p.get('nf', 1)} mult=1 "
                         f"model={d['sym']} spiceprefix=X\n" + FET_JUNCTIONS)
            elif kind == 'res':
                # the width's own symbol, because a bare res_high_po instance in the deck makes
                # ngspice drop the kit's m=0.5 on the end capacitances of every unit
                if p['W'] != 1.41:
                    raise ValueError(f"{d['name']}: only 1.41 um wide resistor units are written")
                props = f"name={d['name']} L={fmt(p['L'])} model=res_high_po_1p41 spiceprefix=X mult=1"
            elif kind == 'cap':
                props = f"name={d['name']} model=cap_mim_m3_1 W={fmt(p['W'])} L={fmt(p['L'])} MF={p.get('MF', 1)} spiceprefix=X"
            elif kind == 'diode':
                props = (f"name={d['name']} model={p['model']} area={fmt(p['area'])} "
                         f"perim={fmt(p['perim'])} spiceprefix=X")
            elif kind == 'pnp':
                props = f"name={d['name']} model={p['model']} m={p.get('m', 1)} spiceprefix=X"
            symbol = 'res_high_po_1p41' if kind == 'res' else d['sym']
            out.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{props}}}")
            if d['note']:
                out.append(f"T {{{d['note']}}} {x + 130} {y - 10} 0 0 0.2 0.2 {{}}")
            for pin, net in d['pins'].items():
                dx, dy = PINS[kind][pin]
                label += 1
                flip = 0 if dx < 0 or (kind in ('res', 'cap', 'diode') and dy != 0 and False) else 1
                out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        for i, (name, kind) in enumerate(self.ports):
            sym = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[kind]
            out.append(f"C {{devices/{sym}.sym}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={name}}}")
        for s, x, y, size in self.texts:
            out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
        return '\n'.join(out) + '\n'
