import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import Sheet

ROOT = Path(__file__).resolve().parents[2]
P = dict(
    wpu=20, lpu=0.5, nfpu=2,      # PMOS mirror unit
    wpc=64, lpc=0.5, nfpc=4,      # PMOS cascode, wide: its Vsd sets the units' headroom at full modulation
    wnu=42, lnu=4, nfnu=4,        # NMOS bank unit
    wnc=10.5, lnc=0.5, nfnc=2,    # NMOS bank cascode
    wnr=20, nfnr=2, wnrc=5,       # reference diode and cascode
    wnb=10,                       # VBP branch sink
    wpd=2.2, lpd=1,               # VBP diode
    wnd=1, lnd=2.2,               # VBN diode
    cdp=20, cdn=20,               # decap side (um)
    lrf=400, wcf=80, lcf=20,      # bank gate filter
    lls=1,                        # replica level shift
    lrd=400, cdd=36,              # start-up bypass delay
)
for a in sys.argv[1:]:
    k, v = a.split('=')
    P[k] = float(v)

sheet = Sheet()

# PORTS
for i, (k, n) in enumerate([('iopin', 'AVDD'), ('iopin', 'AVSS'), ('iopin', 'INP'), ('iopin', 'INN'),
                            ('iopin', 'OUTP'), ('iopin', 'OUTN'), ('iopin', 'IBIAS'), ('ipin', 'D0'),
                            ('ipin', 'D1'), ('ipin', 'EN'), ('ipin', 'ENB')]):
    sheet.pin(k, n, -600, -800 + 40 * i)

pu = ('pfet_01v8_lvt', P['wpu'], P['lpu'], P['nfpu'])
pc = ('pfet_01v8_lvt', P['wpc'], P['lpc'], P['nfpc'])
nu = ('nfet_01v8', P['wnu'], P['lnu'], P['nfnu'])
nc = ('nfet_01v8', P['wnc'], P['lnc'], P['nfnc'])

for side, yo in (('P', -400), ('N', 700)):
    inp, outp, x, y = 'IN' + side, 'OUT' + side, 'X' + side, 'Y' + side
    sheet.text('%s SIDE MIRROR' % side, -300, yo - 160, 0.4)
    sheet.fet(pu[0], 'MU%s[4:0]' % side, pu[1], pu[2], '%s[4:0]' % x, inp, 'AVDD', 'AVDD', 0, yo, 'diode [4], fixed [3], D0 [2], D1 [1:0]; L=0.5 and W for an input pole above 200 MHz' if side == 'P' else None, nf=pu[3])
    sheet.fet(pc[0], 'MCI%s' % side, pc[1], pc[2], inp, 'VBP', '%s[4]' % x, 'AVDD', 300, yo + 120, 'input cascode matches the output Vds; W=64 keeps the units nearer saturation at 0.6 modulation' if side == 'P' else None, nf=pc[3])
    sheet.fet(pc[0], 'MCF%s' % side, pc[1], pc[2], outp, 'VBP', '%s[3]' % x, 'AVDD', 600, yo + 120, nf=pc[3])
    sheet.fet(pc[0], 'MCA%s' % side, pc[1], pc[2], outp, 'CGP0', '%s[2]' % x, 'AVDD', 900, yo + 120, nf=pc[3])
    sheet.fet(pc[0], 'MCB%s[1:0]' % side, pc[1], pc[2], outp, 'CGP1', '%s[1:0]' % x, 'AVDD', 1200, yo + 120, nf=pc[3])
    sheet.fet(nc[0], 'MNF%s[1:0]' % side, nc[1], nc[2], outp, 'VBN', '%s[4:3]' % y, 'AVSS', 600, yo + 300, 'bank cascodes, gate at VBN or AVSS' if side == 'P' else None, nf=nc[3])
    sheet.fet(nc[0], 'MNA%s' % side, nc[1], nc[2], outp, 'CGN0', '%s[2]' % y, 'AVSS', 900, yo + 300, nf=nc[3])
    sheet.fet(nc[0], 'MNB%s[1:0]' % side, nc[1], nc[2], outp, 'CGN1', '%s[1:0]' % y, 'AVSS', 1200, yo + 300, nf=nc[3])
    sheet.fet(nu[0], 'MBF%s' % side, nu[1], nu[2], '%s[4]' % y, 'IBIAS', 'AVSS', 'AVSS', 600, yo + 480, 'fixed [4] from IBIAS; L=4 against flicker noise, W for matching' if side == 'P' else None, nf=nu[3])
    sheet.fet(nu[0], 'MB%s[3:0]' % side, nu[1], nu[2], '%s[3:0]' % y, 'VG' + side, 'AVSS', 'AVSS', 900, yo + 480, 'fixed [3], D0 [2], D1 [1:0], gates on the filtered replica' if side == 'P' else None, nf=nu[3])

    # DIODE REPLICA
    # One more PMOS unit copies the diode's current into an NMOS unit. The bank's switched
    # units take its gate through a slow filter, so the DC that the PMOS outputs deliver is
    # returned exactly and an upstream error is not multiplied by this cell.
    sheet.fet(pu[0], 'MUR%s' % side, pu[1], pu[2], 'XR' + side, inp, 'AVDD', 'AVDD', -900, yo, 'replica of the diode unit' if side == 'P' else None, nf=pu[3])
    sheet.fet(pc[0], 'MCR%s' % side, pc[1], pc[2], 'VT' + side, 'VBP', 'XR' + side, 'AVDD', -900, yo + 120, nf=pc[3])
    sheet.res('res_high_po_0p35', 'RLS%s' % side, P['lls'], 'VT' + side, 'VR' + side, -600, yo + 200, 'raises the replica drain towards OUT, centred at tt' if side == 'P' else None)
    sheet.fet(nc[0], 'MNR%s' % side, nc[1], nc[2], 'VR' + side, 'VBN', 'QR' + side, 'AVSS', -900, yo + 300, nf=nc[3])
    sheet.fet(nu[0], 'MQ%s' % side, nu[1], nu[2], 'QR' + side, 'VR' + side, 'AVSS', 'AVSS', -900, yo + 480, nf=nu[3])
    sheet.res('res_high_po_0p35', 'RF%s' % side, P['lrf'], 'VR' + side, 'VG' + side, -1200, yo + 300, 'filter corner far below the band' if side == 'P' else None)
    sheet.fet('nfet_01v8', 'MFC%s' % side, P['wcf'], P['lcf'], 'AVSS', 'VG' + side, 'AVSS', 'AVSS', -1200, yo + 480, 'gate capacitor of the filter' if side == 'P' else None, nf=P['wcf'] / 10)
    sheet.fet('nfet_01v8_lvt', 'MFS%s' % side, 2, 0.15, 'VR' + side, 'EDB', 'VG' + side, 'AVSS', -1500, yo + 300, 'shorts the filter until EDB falls' if side == 'P' else None, nf=1)
    sheet.fet('nfet_01v8', 'MFL%s' % side, 0.42, 0.15, 'VG' + side, 'ENB', 'AVSS', 'AVSS', -1500, yo + 480, nf=1)
    sheet.fet('pfet_01v8', 'MPD%s' % side, 0.42, 0.15, inp, 'EN', 'AVDD', 'AVDD', -300, yo + 120, 'holds the diode off in PD' if side == 'P' else None, nf=1)

# LOCAL BIAS
bx, by = 1800, -400
sheet.text('LOCAL BIAS', bx - 100, by - 160, 0.4)
sheet.fet('nfet_01v8', 'MRC', P['wnrc'], P['lnc'], 'IBIAS', 'VBN', 'RN', 'AVSS', bx, by + 300, 'IBIAS 50 uA, ratio 2.1 to a bank unit', nf=1)
sheet.fet('nfet_01v8', 'MR', P['wnr'], P['lnu'], 'RN', 'IBIAS', 'AVSS', 'AVSS', bx, by + 480, nf=P['nfnr'])
sheet.fet('nfet_01v8', 'MVN', 0.42, 0.15, 'IBIAS', 'ENB', 'AVSS', 'AVSS', bx - 300, by + 480, nf=1)
sheet.fet('nfet_01v8', 'MSP', P['wnb'], P['lnu'], 'VBP', 'IBIAS', 'AVSS', 'AVSS', bx + 300, by + 480, nf=1)
sheet.fet('pfet_01v8_lvt', 'MDP', P['wpd'], P['lpd'], 'VBP', 'VBP', 'AVDD', 'AVDD', bx + 300, by + 120, 'sets the mirror Vds near 0.3 V', nf=1)
sheet.fet('pfet_01v8', 'MHP', 0.42, 0.15, 'VBP', 'EN', 'AVDD', 'AVDD', bx + 600, by + 120, nf=1)
sheet.mim('CBP', P['cdp'], P['cdp'], 'AVDD', 'VBP', bx + 900, by + 120, 'absorbs the cascode gate charge')
sheet.fet('pfet_01v8_lvt', 'MSN', P['wpd'], P['lpd'], 'VBN', 'VBP', 'AVDD', 'AVDD', bx + 1200, by + 120, nf=1)
sheet.fet('nfet_01v8', 'MDN', P['wnd'], P['lnd'], 'VBN', 'VBN', 'AVSS', 'AVSS', bx + 1200, by + 480, 'sets the bank Vds near 0.3 V', nf=1)
sheet.fet('nfet_01v8', 'MLN', 0.42, 0.15, 'VBN', 'ENB', 'AVSS', 'AVSS', bx + 1500, by + 480, nf=1)
sheet.mim('CBN', P['cdn'], P['cdn'], 'VBN', 'AVSS', bx + 1800, by + 480)

# START-UP BYPASS
# The filter is shorted for about 750 ns after EN rises, so the three cells settle in turn within the
# wake-up. EN is delayed by a resistor and capacitor, and an inverter opens the bypass.
dx, dy = 1800, 1500
sheet.text('START-UP BYPASS', dx - 100, dy - 160, 0.4)
sheet.res('res_high_po_0p35', 'RD', P['lrd'], 'EN', 'ED', dx, dy)
sheet.mim('CD', P['cdd'], P['cdd'], 'ED', 'AVSS', dx + 300, dy, 'opens the bypass near 750 ns at tt')
sheet.fet('pfet_01v8', 'MEP', 1, 0.15, 'EDB', 'ED', 'AVDD', 'AVDD', dx + 600, dy, nf=1)
sheet.fet('nfet_01v8', 'MEN', 0.5, 0.15, 'EDB', 'ED', 'AVSS', 'AVSS', dx + 600, dy + 180, nf=1)

# CASCODE GATE SWITCHES
sx, sy = 1800, 700
sheet.text('CASCODE GATE SWITCHES', sx - 100, sy - 160, 0.4)
for i in (0, 1):
    d, db = 'D%d' % i, 'D%dB' % i
    x0 = sx + i * 1200
    sheet.fet('pfet_01v8', 'MIP%d' % i, 1, 0.15, db, d, 'AVDD', 'AVDD', x0, sy, nf=1)
    sheet.fet('nfet_01v8', 'MIN%d' % i, 0.5, 0.15, db, d, 'AVSS', 'AVSS', x0, sy + 180, nf=1)
    sheet.fet('nfet_01v8', 'MTPN%d' % i, 1, 0.15, 'VBP', d, 'CGP%d' % i, 'AVSS', x0 + 300, sy, nf=1)
    sheet.fet('pfet_01v8_lvt', 'MTPP%d' % i, 1, 0.35, 'VBP', db, 'CGP%d' % i, 'AVDD', x0 + 600, sy, nf=1)
    sheet.fet('pfet_01v8', 'MKP%d' % i, 1, 0.15, 'CGP%d' % i, d, 'AVDD', 'AVDD', x0 + 900, sy, 'off level AVDD' if i == 0 else None, nf=1)
    sheet.fet('nfet_01v8', 'MTNN%d' % i, 1, 0.15, 'VBN', d, 'CGN%d' % i, 'AVSS', x0 + 300, sy + 360, nf=1)
    sheet.fet('pfet_01v8_lvt', 'MTNP%d' % i, 1, 0.35, 'VBN', db, 'CGN%d' % i, 'AVDD', x0 + 600, sy + 360, nf=1)
    sheet.fet('nfet_01v8', 'MKN%d' % i, 0.5, 0.15, 'CGN%d' % i, db, 'AVSS', 'AVSS', x0 + 900, sy + 360, 'off level AVSS' if i == 0 else None, nf=1)

sheet.save(ROOT / 'xschem' / 'vga_gain_cell.sch', 'xschem/gen/vga_gain_cell.py')
