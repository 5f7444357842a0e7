# Draw the lna_gain_drv schematic
import os

from schematic import write

TARGET = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'design', 'lna_gain_drv.sch')

def mos(w, l, ng=1):
    return {'w': w, 'l': l, 'ng': ng}

NOTE_MOS = 'MOS junction areas: as, ad, ps and pd are left out, so the PDK subcircuits compute them from w and ng.'
NOTE_LS = 'In each level shifter the pull-downs must overpower the cross-coupled PMOS at VDDD = 1.08 V, ss, -40 C.'

def channel(prefix, enable, buffers_out):
    inb, buf, lsa, lsb = f'{enable}B', f'{enable}BUF', f'{prefix}_LSA', f'{prefix}_LSB'
    devices = [
        ('lvn', f'M{prefix}INVN', mos('0.5u', '0.13u'), [inb, enable, 'VSS', 'VSS'],
         f'{enable} inverted on VDDD, minimum-size, drives two gates'),
        ('lvp', f'M{prefix}INVP', mos('1u', '0.13u'), [inb, enable, 'VDDD', 'VDDD'],
         'PMOS twice the NMOS for a centred trip point'),
        ('lvn', f'M{prefix}BUFN', mos('0.5u', '0.13u'), [buf, inb, 'VSS', 'VSS'],
         'second inverter, true copy of the input'),
        ('lvp', f'M{prefix}BUFP', mos('1u', '0.13u'), [buf, inb, 'VDDD', 'VDDD'],
         'as the first inverter'),
        ('hvn', f'M{prefix}PULLA', mos('2u', '0.45u'), [lsa, buf, 'VSS', 'VSS'],
         'four times the PMOS width, wins at 1.08 V gate drive'),
        ('hvn', f'M{prefix}PULLB', mos('2u', '0.45u'), [lsb, inb, 'VSS', 'VSS'],
         'as the other pull-down'),
        ('hvp', f'M{prefix}LOADA', mos('0.5u', '0.4u'), [lsa, lsb, 'VDD', 'VDD'],
         'weak cross-coupled load'),
        ('hvp', f'M{prefix}LOADB', mos('0.5u', '0.4u'), [lsb, lsa, 'VDD', 'VDD'],
         'weak cross-coupled load'),
    ]
    for out, node, wn, wp, reason_n, reason_p in buffers_out:
        devices += [
            ('hvn', f'M{out.replace("_", "")}N', mos(wn, '0.45u'), [out, node, 'VSS', 'VSS'], reason_n),
            ('hvp', f'M{out.replace("_", "")}P', mos(wp, '0.4u'), [out, node, 'VDD', 'VDD'], reason_p),
        ]
    return devices

s2 = channel('S2', 'S2_EN', [
    ('S2_ON', 'S2_LSA', '1u', '2u', 'S2_ON driver, 50 fF of gates in lna_bias', 'edges near 1 ns into 50 fF'),
])
byp = channel('BYP', 'BYP_EN', [
    ('BYP_ON', 'BYP_LSA', '3u', '6u', 'BYP_ON driver, 1 pF of switch gates', 'edges under 5 ns into 1 pF'),
    ('BYP_ONB', 'BYP_LSB', '3u', '6u', 'BYP_ONB driver, 1 pF of shunt gates', 'edges under 5 ns into 1 pF'),
])

write(TARGET, 'lna_gain_drv: gain-switch level shifters', [NOTE_MOS, NOTE_LS],
      ['S2_EN', 'BYP_EN', 'S2_ON', 'BYP_ON', 'BYP_ONB', 'VDDD', 'VDD', 'VSS'],
      [('Stage-2 enable', s2), ('Bypass enable', byp)], script='draw_lna_gain_drv.py')
