import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import write

ROOT = Path(__file__).resolve().parents[2]


P = dict(lref=23.65, wp=40, lp=2, nfp=8, wcomp=16, wpair=4, lpair=1, wload=2, lload=1, wtail=4, ltail=2, wsu=0.42, lsu=1.0)
for arg in sys.argv[1:]:
    key, value = arg.split('=')
    P[key] = type(P[key])(value)

N = 'nfet_01v8'
NL = 'nfet_01v8_lvt'
PL = 'pfet_01v8_lvt'
PR = 'pfet_01v8'
ports = [('AVDD', 'iopin'), ('AVSS', 'iopin'), ('VREF', 'ipin'), ('EN', 'ipin'), ('ENB', 'ipin'), ('IB_IN', 'opin'),
         ('IB_G1', 'opin'), ('IB_G2', 'opin'), ('IB_G3', 'opin'), ('IB_OUT', 'opin')]


def fet(model, name, w, l, d, g, s, b, note='', nf=1):
    return (model, name, dict(W=w, L=l, nf=nf), dict(D=d, G=g, S=s, B=b), note)


ota = [
    fet(NL, 'M1', P['wpair'], P['lpair'], 'DA', 'VX', 'TAIL', 'AVSS', 'pair, VX on the diode side'),
    fet(NL, 'M2', P['wpair'], P['lpair'], 'PG', 'VREF', 'TAIL', 'AVSS'),
    fet(PL, 'M3', P['wload'], P['lload'], 'DA', 'DA', 'AVDD', 'AVDD', 'load'),
    fet(PL, 'M4', P['wload'], P['lload'], 'PG', 'DA', 'AVDD', 'AVDD'),
    fet(N, 'M5', P['wtail'], P['ltail'], 'TAIL', 'VBN', 'AVSS', 'AVSS', 'tail, 10 uA'),
    fet(N, 'M6', P['wtail'], P['ltail'], 'VBN', 'VBN', 'AVSS', 'AVSS', 'tail diode'),
    fet(PL, 'M7', P['wp'] / 5, P['lp'], 'VBN', 'PG', 'AVDD', 'AVDD', 'one fifth copy feeds the tail'),
    ('cap_mim_m3_1', 'CC', dict(W=P['wcomp'], L=P['wcomp']), dict(c0='AVDD', c1='PG'), 'dominant pole on PG'),
]
ref = [
    fet(PL, 'MREF', P['wp'], P['lp'], 'VX', 'PG', 'AVDD', 'AVDD', 'reference branch, wide so PG clears the OTA tail at ss and -20 C', nf=P['nfp']),
    ('res_high_po_0p35', 'RREF', dict(L=P['lref']), dict(P='VX', M='AVSS', B='AVSS'), '24 kOhm'),
    ('capa', 'Cw1', dict(value='10f'), dict(p='VX', m='AVSS'), 'wire load estimate'),
    ('capa', 'Cw2', dict(value='20f'), dict(p='PG', m='AVSS'), 'wire load estimate'),
]
copies = []
for k, out in enumerate(['IB_IN', 'IB_G1', 'IB_G2', 'IB_G3', 'IB_OUT']):
    copies.append(fet(PL, 'MC%d' % (k + 1), P['wp'], P['lp'], out, 'PG', 'AVDD', 'AVDD', '50 uA copy' if k == 0 else '', nf=P['nfp']))
start = [
    fet(PR, 'MS1', 0.42, 20, 'SU', 'ENB', 'AVDD', 'AVDD', 'weak pull-up, about 1 uA'),
    fet(N, 'MS2', 1, 1, 'SU', 'VBN', 'AVSS', 'AVSS', 'releases once the tail runs'),
    fet(N, 'MS3', P['wsu'], P['lsu'], 'PG', 'SU', 'AVSS', 'AVSS', 'start-up kick on PG'),
    fet(N, 'MS4', 0.42, 0.15, 'SU', 'ENB', 'AVSS', 'AVSS', 'PD pull-down'),
    fet(PR, 'MS5', 1, 0.15, 'PG', 'EN', 'AVDD', 'AVDD', 'PD pull-up, copies off'),
    fet(N, 'MS6', 0.42, 0.15, 'VBN', 'ENB', 'AVSS', 'AVSS', 'PD pull-down'),
]
write(ROOT / 'xschem' / 'vga_bias.sch', ports, [('OTA', ota), ('REFERENCE BRANCH', ref), ('OUTPUT COPIES', copies), ('START-UP AND POWER-DOWN', start)], 'xschem/gen/vga_bias.py')
