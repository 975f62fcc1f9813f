"""Writes gulsa_ota.sch, gulsa_bias.sch and gulsa_iref.sch: python3 xschem/bias_cells.py xschem"""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
from cellgen import Cell

COL, ROW = 480, 260
MIR = dict(model='pfet_01v8', w=32, l=1, nf=4, det=2.25 / 8, cc_mf=6, ota_tail=2, in_w=10, in_l=2, ld_w=2, ld_l=4, rz=2, cas_w=1.26, steer_l=30, steer_units=6, shift_l=33, shift_units=3)


def at(col, row):
    return col * COL, row * ROW


def string(c, prefix, top, bottom, n, x, y, net, l=4, per_row=16, start=1, note=None):
    """n series res_high_po W=1.41 segments from top to bottom, laid out left to right."""
    nets = [top] + [f"{net}_{i}" for i in range(1, n)] + [bottom]
    if note:
        c.text(note, x - 20, y - 90, 0.25)
    for i in range(n):
        col, row = i % per_row, i // per_row
        c.add('res_high_po', f"{prefix}{start + i}", dict(P=nets[i], M=nets[i + 1], B='vss'),
              x + col * 140, y + row * 150, None, W=1.41, L=l)
    rows = (n + per_row - 1) // per_row
    return y + rows * 150 + 160


def ota():
    c = Cell('gulsa_ota')
    for name, kind in [('inp', 'in'), ('inn', 'in'), ('out', 'out'), ('ibias', 'in'), ('vdd', 'inout'), ('vss', 'inout')]:
        c.port(name, kind)
    lvt = 'pfet_01v8_lvt'
    c.add(lvt, 'M1', dict(D='ibias', G='ibias', S='vdd', B='vdd'), *at(0, 0), 'tail reference, 10 uA', W=8, L=1, nf=1)
    c.add(lvt, 'M2', dict(D='tail', G='ibias', S='vdd', B='vdd'), *at(1, 0),
          'tail at a quarter of ibias,\nsets the gm behind both loop bandwidths', W=MIR['ota_tail'], L=1, nf=1)
    c.add(lvt, 'M3', dict(D='mirror', G='inp', S='tail', B='tail'), *at(0, 1),
          'weak inversion, so the tail keeps\nits headroom with inputs at 0.8 V', W=MIR['in_w'], L=MIR['in_l'], nf=2)
    c.add(lvt, 'M4', dict(D='out', G='inn', S='tail', B='tail'), *at(1, 1), None, W=MIR['in_w'], L=MIR['in_l'], nf=2)
    c.add('nfet_01v8', 'M5', dict(D='mirror', G='mirror', S='vss', B='vss'), *at(0, 2), 'long for gain', W=MIR['ld_w'], L=MIR['ld_l'], nf=1)
    c.add('nfet_01v8', 'M6', dict(D='out', G='mirror', S='vss', B='vss'), *at(1, 2), None, W=MIR['ld_w'], L=MIR['ld_l'], nf=1)
    return c


def bias():
    c = Cell('gulsa_bias')
    for name, kind in [('nb1', 'inout'), ('nb2', 'inout'), ('vgpb', 'inout'), ('vtn', 'out'), ('vcas', 'out'),
                       ('vcd', 'out'), ('vocm', 'out'), ('bias_ok', 'out'), ('ib_ota', 'inout'), ('ib_cm', 'inout'),
                       ('ib_pre', 'inout'), ('ib_ota_ref', 'inout'), ('vdd', 'inout'), ('vss', 'inout')]:
        c.port(name, kind)
    mirror = MIR['model']
    unit = dict(W=MIR['w'], L=MIR['l'], nf=MIR['nf'])
    p = lambda f, nf=1: dict(W=MIR['w'] * f, L=MIR['l'], nf=nf)
    # mirror row
    c.add(mirror, 'M1', dict(D='nb1', G='vgpb', S='vdd', B='vdd'), *at(0, 0),
          'i_b into mb1, high threshold keeps vgpb\nwithin the ota output range at ff', **unit)
    c.add(mirror, 'M2', dict(D='nb2', G='vgpb', S='vdd', B='vdd'), *at(1, 0), 'i_b into mb2', **unit)
    c.add(mirror, 'M3', dict(D='vtn', G='vgpb', S='vdd', B='vdd'), *at(2, 0), '9/8 i_b into the tail reference, which also\ntakes the i_b/8 of the steering string, so the\ntails run 11 % above 24 i_b for THD', **p(9 / 8, 4))
    c.add(mirror, 'M4', dict(D='cas_gate', G='vgpb', S='vdd', B='vdd'), *at(3, 0), 'i_b/4', **p(1 / 4))
    c.add(mirror, 'M5', dict(D='vcd', G='vgpb', S='vdd', B='vdd'), *at(4, 0), 'i_b/8 through the shift string\ninto the vcas diode', **p(1 / 8))
    c.add(mirror, 'M7', dict(D='ib_cm', G='vgpb', S='vdd', B='vdd'), *at(6, 0), '10 uA out', **p(1 / 5))
    c.add(mirror, 'M8', dict(D='ib_pre', G='vgpb', S='vdd', B='vdd'), *at(7, 0), '20 uA out', **p(2 / 5, 2))
    c.add(mirror, 'M9', dict(D='sense', G='vgpb', S='vdd', B='vdd'), *at(8, 0),
          '0.28 i_b against M20,\nsets the bias_ok threshold', **p(MIR['det']))
    c.add('cap_mim_m3_1', 'C1', dict(c0='zero', c1='vdd'), *at(9, 0),
          'dominant pole of the bias loop, 7.6 pF', W=25, L=25, MF=MIR['cc_mf'])
    # tail reference
    c.add('nfet_01v8', 'M10', dict(D='vtn', G='cas_gate', S='tail_drain', B='tail_drain'), *at(2, 1),
          'input device replica (input pair density,\nbody at source), puts tail_drain\nat cas_gate - vgs_in', W=10.125, L=0.6, nf=1)
    c.add('nfet_01v8', 'M11', dict(D='tail_drain', G='vtn', S='vss', B='vss'), *at(2, 3),
          'tail reference, 3 um fingers as the tails,\n9/192 of a tail at 5/4 i_b, drain near 0.23 V', W=27, L=1.5, nf=9)
    c.add('nfet_01v8', 'M12', dict(D='cas_diode', G='cas_diode', S='vss', B='vss'), *at(3, 3),
          'mb1 at a quarter, so cas_gate is\nvgs_in + i_b r and tail_drain\nfollows 1 V - vgs_in', W=3, L=0.6, nf=1)
    # ota bias outputs
    c.add('nfet_01v8', 'M13', dict(D='ib_ota', G='cas_gate', S='ota_bias_drain', B='vss'), *at(11, 1),
          'cascode, keeps the drain\nof M14 near tail_drain', W=1.2, L=0.3, nf=1)
    c.add('nfet_01v8', 'M14', dict(D='ota_bias_drain', G='vtn', S='vss', B='vss'), *at(11, 2),
          '10 uA, the narrow-width\neffect included', W=4.5, L=1.5, nf=1)
    c.add('nfet_01v8', 'M15', dict(D='ib_ota_ref', G='cas_gate', S='ref_bias_drain', B='vss'), *at(12, 1),
          None, W=1.2, L=0.3, nf=1)
    c.add('nfet_01v8', 'M16', dict(D='ref_bias_drain', G='vtn', S='vss', B='vss'), *at(12, 2), None, W=4.5, L=1.5, nf=1)
    # vcas and vcd
    c.add('nfet_01v8', 'M17', dict(D='vcas', G='vcas', S='steer', B='vss'), *at(4, 1),
          'steering unit replica, w=12 l=0.5\nat 75 uA scaled to i_b/8', W=MIR['cas_w'], L=0.5, nf=1)
    # start-up and bias_ok
    c.add('pfet_01v8', 'M19', dict(D='startup', G='vss', S='vdd', B='vdd'), *at(10, 0), 'about 0.3 uA', W=0.42, L=20, nf=1)
    c.add('nfet_01v8', 'M21', dict(D='startup', G='nb1', S='vss', B='vss'), *at(10, 1),
          'startup falls once mb1 conducts', W=2, L=0.5, nf=1)
    c.add('nfet_01v8', 'M23', dict(D='sense', G='startup', S='vss', B='vss'), *at(9, 1),
          'holds sense low at zero current', W=0.42, L=0.5, nf=1)
    c.add('nfet_01v8', 'M20', dict(D='sense', G='nb1', S='replica_source', B='replica_source'), *at(8, 1),
          'one finger of mb2 with rb x 4, below\nthe final i_b it sinks more than M9 gives', W=12, L=0.6, nf=1)
    c.add('pfet_01v8_lvt', 'M24', dict(D='ok_n', G='sense', S='vdd', B='vdd'), *at(9, 2),
          'lvt, so that ok_n follows vdd early in\nthe ramp and bias_ok stays low', W=0.84, L=0.35, nf=1)
    c.add('nfet_01v8', 'M25', dict(D='ok_n', G='sense', S='vss', B='vss'), *at(9, 3), None, W=0.42, L=0.15, nf=1)
    c.add('pfet_01v8', 'M26', dict(D='bias_ok', G='ok_n', S='vdd', B='vdd'), *at(10, 2), None, W=1.68, L=0.15, nf=1)
    c.add('nfet_01v8', 'M27', dict(D='bias_ok', G='ok_n', S='vss', B='vss'), *at(10, 3), None, W=0.84, L=0.15, nf=1)
    c.add('nfet_01v8', 'M22', dict(D='vgpb', G='ok_n', S='vss', B='vss'), *at(7, 1),
          'pulls vgpb down with about 20 uA until\nbias_ok, the slow ota closes the last 20 %', W=0.42, L=4, nf=1)
    # resistor strings
    y = 4 * ROW + 120
    y = string(c, 'R', 'cas_gate', 'cas_diode', 15, 0, y, 'shift', note='level shift, i_b/4 x 15 units')
    y = string(c, 'R', 'steer', 'tail_drain', MIR['steer_units'], 0, y, 'steer', l=MIR['steer_l'], start=16,
               note='i_b/8 through this string holds the steering node about 0.25 V\nabove the pair sources, whatever their vgs')
    y = string(c, 'R', 'vcd', 'vcas', MIR['shift_units'], 0, y, 'cascode_shift', l=MIR['shift_l'], start=70,
               note='vcd sits i_b/8 x 3 units above vcas, so the\nsteering devices keep about 0.2 V across them')
    y = string(c, 'R', 'vdd', 'vocm', 9, 0, y, 'vocm_hi', l=60, start=34, note='vocm = 11/20 vdd, about 6 uA')
    y = string(c, 'R', 'vocm', 'vss', 11, 0, y, 'vocm_lo', l=60, start=43)
    y = string(c, 'R', 'replica_source', 'vss', 6, 0, y, 'replica', start=54,
               note='4 x rb in units, for the bias_ok replica')
    y = string(c, 'RZ', 'vgpb', 'zero', MIR['rz'], 0, y, 'zero', note='zero of the bias loop near the nb2 pole')
    return c


def iref():
    c = Cell('gulsa_iref')
    for name, kind in [('iref', 'out'), ('ra', 'out'), ('rb', 'out'), ('rg', 'in'), ('rib', 'inout'),
                       ('vdd', 'inout'), ('vss', 'inout')]:
        c.port(name, kind)
    mir = dict(W=8, L=2, nf=2)
    c.add('pfet_01v8', 'M1', dict(D='ra', G='rg', S='vdd', B='vdd'), *at(0, 0),
          'branch a, high threshold keeps rg\ninside the ota output range at ff', **mir)
    c.add('pfet_01v8', 'M2', dict(D='rb', G='rg', S='vdd', B='vdd'), *at(1, 0), 'branch b', **mir)
    c.add('pfet_01v8', 'M3', dict(D='iref', G='rg', S='vdd', B='vdd'), *at(2, 0), 'output, one branch current', **mir)
    c.add('pfet_01v8', 'M4', dict(D='rib_gate', G='rg', S='vdd', B='vdd'), *at(3, 0), 'quarter branch', W=2, L=2, nf=1)
    c.add('cap_mim_m3_1', 'C1', dict(c0='rg', c1='vdd'), *at(4, 0), 'dominant pole of the loop, 1.6 pF',
          W=20, L=20, MF=2)
    c.add('pnp_05v5', 'Q1', dict(E='node_a', B='vss', C='vss'), *at(0, 1), 'one emitter', model='pnp_05v5_W3p40L3p40', m=1)
    c.add('pnp_05v5', 'Q2', dict(E='emitter_b', B='vss', C='vss'), *at(1, 1), 'eight emitters',
          model='pnp_05v5_W3p40L3p40', m=8)
    c.add('nfet_01v8', 'M5', dict(D='rib_gate', G='rib_gate', S='vss', B='vss'), *at(3, 1), None, W=1, L=2, nf=1)
    c.add('nfet_01v8', 'M6', dict(D='rib', G='rib_gate', S='vss', B='vss'), *at(3, 2), '10 uA from the ota', W=4, L=2, nf=1)
    c.add('pfet_01v8', 'M7', dict(D='startup', G='vss', S='vdd', B='vdd'), *at(5, 0), 'about 0.3 uA', W=0.42, L=20, nf=1)
    c.add('nfet_01v8', 'M8', dict(D='startup', G='node_a', S='vss', B='vss'), *at(5, 1),
          'startup falls once node_a\npasses about 0.45 V', W=2, L=0.5, nf=1)
    c.add('nfet_01v8', 'M9', dict(D='rg', G='startup', S='vss', B='vss'), *at(6, 1), 'pulls rg low at zero current',
          W=0.42, L=1, nf=1)
    y = 3 * ROW + 120
    y = string(c, 'RA', 'ra', 'node_a', 6, 0, y, 'shift_a', per_row=20,
               note='both ota inputs sit 6 units above their nodes, which keeps rg within reach of the ota at ff')
    y = string(c, 'RB', 'rb', 'node_b', 6, 0, y, 'shift_b', per_row=20)
    y = string(c, 'RC', 'node_b', 'emitter_b', 11, 0, y, 'r1', per_row=20, note='r1, 11 units')
    y = string(c, 'RD', 'node_a', 'vss', 106, 0, y, 'r2a', per_row=20, note='r2 of node_a, 106 units')
    y = string(c, 'RE', 'node_b', 'vss', 100, 0, y, 'r2b', per_row=20,
               note='r2 of node_b, 100 units, short by 6 so that with both pnps off\nrb still sits below ra and the ota raises the current')
    return c


if __name__ == '__main__':
    outdir = sys.argv[1]
    for cell in (ota(), bias(), iref()):
        with open(os.path.join(outdir, cell.name + '.sch'), 'w') as f:
            f.write(cell.schematic())
