import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import write

ROOT = Path(__file__).resolve().parents[2]


P = dict(
    runit=0.92,
    wtri=100, nftri=5, ntri=12,
    cmim=30,
    wm1=20, nfm1=4, lm1=4,
    wm5=42, nfm5=6, wpb=20, nfpb=3, lm5=4,
    wpair=30, nfpair=3, lpair=0.5,
    wload=6, lload=1,
    wdiode=12, wtail=20, wleg=12, lbias=1,
    wcomp=0,
)
for arg in sys.argv[1:]:
    key, value = arg.split('=')
    P[key] = type(P[key])(value) if not isinstance(P[key], float) else float(value)

N = 'nfet_01v8'
NL = 'nfet_01v8_lvt'
PL = 'pfet_01v8_lvt'
PR = 'pfet_01v8'
ports = [('AVDD', 'iopin'), ('AVSS', 'iopin'), ('VINP', 'ipin'), ('VINN', 'ipin'), ('IOUTP', 'iopin'),
         ('IOUTN', 'iopin'), ('IBIAS', 'iopin'), ('FAST', 'ipin'), ('EN', 'ipin'), ('ENB', 'ipin')]


def fet(model, name, w, l, d, g, s, b, note='', nf=1):
    return (model, name, dict(W=w, L=l, nf=nf), dict(D=d, G=g, S=s, B=b), note)


bias = [
    fet(N, 'MB1', P['wdiode'], P['lbias'], 'IBIAS', 'IBIAS', 'AVSS', 'AVSS', 'IBIAS diode, pin near 0.75 V', nf=2),
    fet(N, 'MB2', P['wleg'], P['lbias'], 'VBP', 'IBIAS', 'AVSS', 'AVSS', '50 uA into the M5 diode', nf=2),
    fet(PL, 'MB3', P['wpb'], P['lm5'], 'VBP', 'VBP', 'AVDD', 'AVDD', 'M5 diode, same L as M5', nf=P['nfpb']),
    fet(N, 'MB4', 0.42, 0.15, 'IBIAS', 'ENB', 'AVSS', 'AVSS', 'PD pull-down'),
    fet(PR, 'MB5', 1, 0.15, 'VBP', 'EN', 'AVDD', 'AVDD', 'PD pull-up'),
    fet(PR, 'MF1', 1, 0.15, 'FASTB', 'FAST', 'AVDD', 'AVDD'),
    fet(N, 'MF2', 0.42, 0.15, 'FASTB', 'FAST', 'AVSS', 'AVSS', 'FAST inverter'),
]

inputs = [
    fet(NL, 'MS1P', 4, 0.15, 'VINP', 'FASTB', 'GP', 'AVSS', 'series gate, about 200 Ohm'),
    fet(PL, 'MS2P', 8, 0.35, 'VINP', 'FAST', 'GP', 'AVDD'),
    fet(NL, 'MS1N', 4, 0.15, 'VINN', 'FASTB', 'GN', 'AVSS'),
    fet(PL, 'MS2N', 8, 0.35, 'VINN', 'FAST', 'GN', 'AVDD'),
    fet(NL, 'MS3P', 0.42, 2, 'VINP', 'AVDD', 'GP', 'AVSS', 'always on, holds the common mode in FAST'),
    fet(NL, 'MS3N', 0.42, 2, 'VINN', 'AVDD', 'GN', 'AVSS'),
    fet(NL, 'MS4', 4, 0.15, 'GP', 'FAST', 'GN', 'AVSS', 'FAST null'),
    fet(PL, 'MS5', 8, 0.35, 'GP', 'FASTB', 'GN', 'AVDD'),
]

groups = [('BIAS AND FAST INVERTER', bias), ('INPUT GATES', inputs)]

for side, vin, node, other in (('P', 'GP', 'VA', 'VB'), ('N', 'GN', 'VB', 'VA')):
    out = 'IOUT' + side
    ota = [
        fet(N, 'MT' + side, P['wtail'], P['lbias'], 'TAIL' + side, 'IBIAS', 'AVSS', 'AVSS', 'OTA tail', nf=2),
        fet(NL, 'M3' + side, P['wpair'], P['lpair'], 'D' + side, node, 'TAIL' + side, 'AVSS', 'pair, forced node on the diode side', nf=P['nfpair']),
        fet(NL, 'M4' + side, P['wpair'], P['lpair'], 'G1' + side, vin, 'TAIL' + side, 'AVSS', '', nf=P['nfpair']),
        fet(PL, 'M6' + side, P['wload'], P['lload'], 'D' + side, 'D' + side, 'AVDD', 'AVDD', 'load, low gm for noise'),
        fet(PL, 'M7' + side, P['wload'], P['lload'], 'G1' + side, 'D' + side, 'AVDD', 'AVDD'),
        fet(N, 'M8' + side, 0.42, 0.15, 'G1' + side, 'ENB', 'AVSS', 'AVSS', 'PD pull-down'),
    ]
    force = [
        fet(NL, 'M1' + side, P['wm1'], P['lm1'], node, 'G1' + side, 'AVSS', 'AVSS', 'L=4 for flicker, gm/Id near 4', nf=P['nfm1']),
        fet(NL, 'M2' + side, P['wm1'], P['lm1'], out, 'G1' + side, 'AVSS', 'AVSS', 'copy of M1', nf=P['nfm1']),
        fet(PL, 'M5' + side, P['wm5'], P['lm5'], node, 'VBP', 'AVDD', 'AVDD', '105 uA, long for flicker', nf=P['nfm5']),
        fet(N, 'M9' + side, 0.42, 0.15, node, 'ENB', 'AVSS', 'AVSS', 'PD pull-down'),
        ('capa', 'Cw' + side + '1', dict(value='20f'), dict(p=node, m='AVSS'), 'wire load estimate'),
        ('capa', 'Cw' + side + '2', dict(value='10f'), dict(p='G1' + side, m='AVSS'), 'wire load estimate'),
    ]
    if P['wcomp']:
        force.append(('cap_mim_m3_1', 'CC' + side, dict(W=P['wcomp'], L=P['wcomp']), dict(c0='G1' + side, c1='AVSS'), 'loop compensation'))
    groups += [('OTA ' + side, ota), ('FORCING BRANCH ' + side, force)]

# R_in: 16 units, triode pair, 16 units
chain = []
for half, start, end in (('A', 'VA', 'RA'), ('B', 'VB', 'RB')):
    for k in range(16):
        top = start if k == 0 else 'R%s%d' % (half, k)
        bottom = end if k == 15 else 'R%s%d' % (half, k + 1)
        chain.append(('res_high_po_5p73', 'R%s%d' % (half, k), dict(L=P['runit']), dict(P=top, M=bottom, B='AVSS'),
                      'R_in unit' if k == 0 else ''))
groups.append(('R_IN', chain[:16]))
groups.append(('R_IN', chain[16:]))
tri = [
    fet(PL, 'MR1[%d:0]' % (P['ntri'] - 1), P['wtri'], 0.35, 'RA', 'ENB', 'RC', 'RC', 'triode, n-well on RC', nf=P['nftri']),
    fet(PL, 'MR2[%d:0]' % (P['ntri'] - 1), P['wtri'], 0.35, 'RB', 'ENB', 'RC', 'RC', '', nf=P['nftri']),
    fet(N, 'MR3', 0.42, 0.15, 'RC', 'ENB', 'AVSS', 'AVSS', 'PD pull-down'),
    ('cap_mim_m3_1', 'CA', dict(W=P['cmim'], L=P['cmim']), dict(c0='RA', c1='AVSS'), 'common-mode conductance'),
    ('cap_mim_m3_1', 'CB', dict(W=P['cmim'], L=P['cmim']), dict(c0='RB', c1='AVSS'), ''),
]
groups.append(('TRIODE AND COMMON-MODE CAPACITORS', tri))
write(ROOT / 'xschem' / 'vga_input.sch', ports, groups, 'xschem/gen/vga_input.py')
