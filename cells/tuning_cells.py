import sys
from schematic import write

OUT = sys.argv[1] if len(sys.argv) > 1 else 'cells'
SOURCE = 'cells/tuning_cells.py'
P = dict(
    bias_w=20, bias_l=4,
    tu_nw=6, tu_nl=4, tu_pw=20, tu_pl=6, tu_rdeg=104,
    ota_w=10, ota_l=10, ota_tw=2.4, ota_lw=40, ota_ll=4, ota_c=70,
    sv_w=4, sv_l=4, rep_c=45,
    bu_w=10, bu_l=1, bu_lw=4, bu_ll=2, bu_ow=40, bu_ol=0.5, bu_cc=30, bu_rz=6,
    cp_w=20, cp_l=1, cp_lw=4, cp_ll=2, cp_ow=20, cp_ol=0.5, cp_cc=30, cp_rz=6, cp_pw=8, cp_pl=2,
    cp_r=104,
)
for arg in sys.argv[2:]:
    k, v = arg.split('=')
    P[k] = float(v)


def bias():
    w, l = P['bias_w'], P['bias_l']
    d = [
        ('p', 'M1', w, l, 'pg', 'pg', 'vdd', 'vdd', 'diode: 10 uA, vov 0.35 V'),
        ('p', 'M2', w, l, 'ibias', 'pc', 'pg', 'vdd', 'stacked cascode diode'),
        ('p', 'M3', 2, 0.5, 'ibias', 'en_b', 'pc', 'vdd', 'pmos link stays off with ibias below vss'),
        ('p', 'M16', 1, 0.5, 'en_b', 'en', 'vdd', 'vdd', 'enable inverter'),
        ('n', 'M17', 1, 0.5, 'en_b', 'en', 'vss', 'vss', ''),
        ('n', 'M18', 2, 0.5, 'ibias', 'en_b', 'vss', 'vss', 'host sink fed from vss when off'),
        ('p', 'M4', 1, 0.5, 'pc', 'en', 'vdd', 'vdd', 'gate pull-up when off'),
        ('p', 'M5', 1, 0.5, 'pg', 'en', 'vdd', 'vdd', ''),
    ]
    for k, out in enumerate(['ib_a1', 'ib_a2', 'ib_tune', 'ib_vcp']):
        d.append(('p', f'M{6 + 2 * k}', w, l, f'mid{k}', 'pg', 'vdd', 'vdd', 'mirror 1:1, l 4 um' if k == 0 else ''))
        d.append(('p', f'M{7 + 2 * k}', w, l, out, 'pc', f'mid{k}', 'vdd', 'cascode for rout' if k == 0 else ''))
    ports = [('ibias', 'iopin'), ('en', 'ipin'), ('ib_a1', 'opin'), ('ib_a2', 'opin'), ('ib_tune', 'opin'),
             ('ib_vcp', 'opin'), ('vdd', 'iopin'), ('vss', 'iopin')]
    write(f'{OUT}/lofilter_bias.sch', ports, d, source=SOURCE, columns=5)


def bias_input(off_note):
    nw, nl = P['tu_nw'], P['tu_nl']
    return [('n', 'M1', nw, nl, 'ib', 'ib', 'vss', 'vss', 'diode: 2 x 5 uA units'),
            ('n', 'M2', nw, nl, 'ib', 'ib', 'vss', 'vss', ''),
            ('n', 'M3', 1, 0.5, 'ib', 'en_b', 'vss', 'vss', off_note),
            ('p', 'M4', 1, 0.5, 'en_b', 'en', 'vdd', 'vdd', 'enable inverter'),
            ('n', 'M5', 1, 0.5, 'en_b', 'en', 'vss', 'vss', '')]


def tune():
    nw, nl, pw, pl, rl = P['tu_nw'], P['tu_nl'], P['tu_pw'], P['tu_pl'], P['tu_rdeg']
    d = bias_input('mirror off when disabled')
    d += [('p', 'M6', 1, 0.5, 'pgate', 'en', 'vdd', 'vdd', 'pmos mirror off when disabled'),
          ('p', 'M7', 2, 0.5, 'vctl', 'en', 'vdd', 'vdd', 'preset vctl to vdd')]
    # degenerated pmos mirror: reference, two i_t, servo tail
    d.append(('n', 'M8', nw, nl, 'pgate', 'ib', 'vss', 'vss', 'feeds pmos reference, 5 uA'))
    # the i_t legs are half the reference leg, so the replica spans vcm +- 0.125 V
    legs = [('pgate', 'sref', 1), ('ref_top', 'st1', 2), ('rep_top', 'st2', 2), ('stail', 'st3', 1)]
    resistor = 1
    for k, (drain, src, scale) in enumerate(legs):
        d.append(('p', f'M{9 + k}', pw / scale, pl, drain, 'pgate', src, 'vdd',
                  'i_t 2.5 uA, 0.5 V degeneration' if k == 1 else ''))
        segments = 2 * scale
        for j in range(segments):
            top = 'vdd' if j == 0 else f'{src}{chr(96 + j)}'
            bottom = src if j == segments - 1 else f'{src}{chr(97 + j)}'
            note = '200 kohm in four segments' if k == 1 and j == 0 else ''
            d.append(('r69', f'R{resistor}', rl, top, bottom, note))
            resistor += 1
    # reference resistor
    for k in range(4):
        top = 'ref_top' if k == 0 else f'rr{k}'
        bot = 'rep_bot' if k == 3 else f'rr{k + 1}'
        d.append(('r69', f'RREF{k}', 52, top, bot, 'r_ref 100 kohm, 4 segments' if k == 0 else ''))
    # tuning ota
    d += [('n', 'M13', P['ota_w'], P['ota_l'], 'oa', 'rep_top', 'otail', 'vss', 'input pair, weak inversion'),
          ('n', 'M14', P['ota_w'], P['ota_l'], 'vctl', 'ref_top', 'otail', 'vss', ''),
          ('p', 'M15', P['ota_lw'], P['ota_ll'], 'oa', 'oa', 'vdd', 'vdd', 'long loads for gain'),
          ('p', 'M16', P['ota_lw'], P['ota_ll'], 'vctl', 'oa', 'vdd', 'vdd', ''),
          ('n', 'M17', P['ota_tw'], nl, 'otail', 'ib', 'vss', 'vss', 'tail 2 uA, slew 0.2 V/us'),
          ('c', 'C1', P['ota_c'], P['ota_c'], 'vctl', 'vss', 'dominant pole of the loop')]
    # midpoint servo and sink
    d += [('p', 'M18', P['sv_w'], P['sv_l'], 'sd1', 'vcm', 'stail', 'vdd', 'servo pair, low gm'),
          ('p', 'M19', P['sv_w'], P['sv_l'], 'sd2', 'rep_mid', 'stail', 'vdd', ''),
          ('n', 'M20', nw, nl, 'sd1', 'sd1', 'vss', 'vss', 'sink mirror input'),
          ('n', 'M21', nw, nl, 'sd2', 'sd2', 'vss', 'vss', 'balances the pair')]
    for k in range(2):
        d.append(('n', f'M{22 + k}', nw, nl, 'rep_bot', 'sd1', 'vss', 'vss', 'sink 2 x 2.5 uA' if k == 0 else ''))
    if P['rep_c'] > 0:
        d.append(('c', 'C2', P['rep_c'], P['rep_c'], 'rep_bot', 'vss', 'servo pole'))
    ports = [('rep_top', 'iopin'), ('rep_mid', 'ipin'), ('rep_bot', 'iopin'), ('vctl', 'opin'), ('vcm', 'ipin'),
             ('ib', 'iopin'), ('en', 'ipin'), ('vdd', 'iopin'), ('vss', 'iopin')]
    write(f'{OUT}/lofilter_tune.sch', ports, d, source=SOURCE)


def vcp():
    nw, nl = P['tu_nw'], P['tu_nl']
    d = bias_input('mirrors off when disabled')
    d += [('p', 'M6', 1, 0.5, 'pb', 'en', 'vdd', 'vdd', ''),
          ('p', 'M7', 4, 0.5, 'vcn', 'en', 'vdd', 'vdd', 'hold vcn at vdd'),
          ('n', 'M8', 4, 0.5, 'vcp', 'en_b', 'vss', 'vss', 'hold vcp at vss'),
          ('p', 'M9', 1, 0.5, 'b1', 'en', 'vdd', 'vdd', 'output stage off'),
          ('n', 'M10', 1, 0.5, 'c1', 'en_b', 'vss', 'vss', '')]
    # vcn buffer
    d += [('n', 'M11', P['bu_w'], P['bu_l'], 'b0', 'vcn_sense', 'btail', 'vss', 'nmos pair for inputs near vdd'),
          ('n', 'M12', P['bu_w'], P['bu_l'], 'b1', 'vctl', 'btail', 'vss', ''),
          ('p', 'M13', P['bu_lw'], P['bu_ll'], 'b0', 'b0', 'vdd', 'vdd', ''),
          ('p', 'M14', P['bu_lw'], P['bu_ll'], 'b1', 'b0', 'vdd', 'vdd', ''),
          ('n', 'M15', nw, nl, 'btail', 'ib', 'vss', 'vss', 'tail 5 uA'),
          ('p', 'M16', P['bu_ow'], P['bu_ol'], 'vcn', 'b1', 'vdd', 'vdd', 'output 20 uA into a few pF')]
    for k in range(4):
        d.append(('n', f'M{17 + k}', nw, nl, 'vcn', 'ib', 'vss', 'vss', 'output sink 4 x 5 uA' if k == 0 else ''))
    d += [('c', 'C1', P['bu_cc'], P['bu_cc'], 'bz', 'b1', 'miller'),
          ('r35', 'R1', P['bu_rz'], 'bz', 'vcn', 'nulling resistor')]
    # inverting stage
    d += [('n', 'M21', nw, nl, 'pb', 'ib', 'vss', 'vss', 'feeds pmos bias, 5 uA'),
          ('p', 'M22', P['cp_pw'], P['cp_pl'], 'pb', 'pb', 'vdd', 'vdd', 'pmos bias diode'),
          ('p', 'M23', P['cp_pw'], P['cp_pl'], 'ctail', 'pb', 'vdd', 'vdd', 'tail 5 uA'),
          ('p', 'M24', P['cp_w'], P['cp_l'], 'c0', 'inn', 'ctail', 'vdd', 'pmos pair at vcm'),
          ('p', 'M25', P['cp_w'], P['cp_l'], 'c1', 'vcm', 'ctail', 'vdd', ''),
          ('n', 'M26', P['cp_lw'], P['cp_ll'], 'c0', 'c0', 'vss', 'vss', ''),
          ('n', 'M27', P['cp_lw'], P['cp_ll'], 'c1', 'c0', 'vss', 'vss', ''),
          ('n', 'M28', P['cp_ow'], P['cp_ol'], 'vcp', 'c1', 'vss', 'vss', 'output pulls vcp near vss')]
    for k in range(4):
        d.append(('p', f'M{29 + k}', P['cp_pw'], P['cp_pl'], 'vcp', 'pb', 'vdd', 'vdd', 'output source 4 x 5 uA' if k == 0 else ''))
    d += [('c', 'C2', P['cp_cc'], P['cp_cc'], 'cz', 'c1', 'miller'),
          ('r35', 'R2', P['cp_rz'], 'cz', 'vcp', 'nulling resistor')]
    n = 5
    for k in range(n):
        a = 'vcn' if k == 0 else f'ri{k}'
        b = 'inn' if k == n - 1 else f'ri{k + 1}'
        d.append(('r69', f'R{3 + k}', P['cp_r'], a, b, 'input 250 kohm' if k == 0 else ''))
    for k in range(n):
        a = 'inn' if k == 0 else f'rf{k}'
        b = 'vcp_sense' if k == n - 1 else f'rf{k + 1}'
        d.append(('r69', f'R{3 + n + k}', P['cp_r'], a, b, 'feedback, matched to input' if k == 0 else ''))
    ports = [('vctl', 'ipin'), ('vcn', 'opin'), ('vcn_sense', 'ipin'), ('vcp', 'opin'), ('vcp_sense', 'ipin'),
             ('vcm', 'ipin'), ('ib', 'iopin'),
             ('en', 'ipin'), ('vdd', 'iopin'), ('vss', 'iopin')]
    write(f'{OUT}/lofilter_vcp.sch', ports, d, source=SOURCE)


bias()
tune()
vcp()
