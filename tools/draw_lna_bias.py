# Draw the lna_bias schematic
import os

from schematic import write

TARGET = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'design', 'lna_bias.sch')

def mos(w, l, ng):
    return {'w': w, 'l': l, 'ng': ng}

NOTE_MOS = 'MOS junction areas: as, ad, ps and pd are left out, so the PDK subcircuits compute them from w and ng.'
NOTE_BODY = 'Every npn13G2 substrate pin and every resistor body is tied to VSS.'
NOTE_CAP = 'cap_cmim is about 1.5 fF/um2.'
NOTE_TURN_ON = ('The helper supplies MHELP1 and MHELP2 turn on over about 0.5 us. A supply that came up at once '
                'would put VDD less one Vbe on a helper collector while its emitter, VB1 or VB2, is still near 0 V '
                '(1.93 V Vce at 2.625 V in the powerup bench).')
NOTE_SELFT = ('Self-heating is off (selft=0) in the eight reference-chain devices. They dissipate under 0.1 mW, '
              'and with it on, ngspice stops with timestep too small at 105 C while they carry only leakage '
              'during a supply ramp.')

mirror = [
    ('hvp', 'MDIODE', mos('20u', '1u', 4), ['IREF', 'IREF', 'VDD', 'VDD'],
     'takes IREF, about 1.0 V Vsg at 50 uA, L = 1u for output resistance'),
    ('hvp', 'MMIR1', mos('20u', '1u', 4), ['FEED1', 'IREF', 'VDD', 'VDD'],
     'copy of MDIODE, 50 uA into the stage-1 reference'),
    ('hvp', 'MMIR2', mos('20u', '1u', 4), ['MIR2', 'IREF', 'VDD', 'VDD'],
     'copy of MDIODE, 50 uA into the stage-2 reference'),
    ('hvp', 'MSW2', mos('10u', '0.4u', 2), ['FEED2', 'S2_OFF', 'MIR2', 'VDD'],
     'series switch, wide so that its drop costs no headroom'),
    ('hvp', 'MHELP1', mos('80u', '0.5u', 16), ['SUP1', 'HGATE', 'VDD', 'VDD'],
     'helper supply, about 400 uA capability so that QHELP1 does not saturate at turn-on, triode when settled'),
    ('hvp', 'MHELP2', mos('80u', '0.5u', 16), ['SUP2', 'HGATE2', 'VDD', 'VDD'],
     'as MHELP1, its gate on HGATE2 so that it turns off with stage 2 and on slowly'),
]

chain1 = [
    ('npn', 'QREF1', {'nx': 1, 'cool': True}, ['COLL1', 'BASE1', 'VSS', 'VSS'],
     'Nx = 1 against 5 x Nx = 10 in Q1, ratio 50'),
    ('npn', 'QHELP1', {'nx': 1, 'cool': True}, ['HELP1', 'FEED1', 'VB1', 'VSS'],
     'beta helper, drives VB1'),
    ('npn', 'QSHIFT1', {'nx': 1, 'cool': True}, ['FEED1', 'FEED1', 'COLL1', 'VSS'],
     'drops one Vbe so that QREF1 sees about 0.8 V, not 2 Vbe'),
    ('npn', 'QDROP1', {'nx': 1, 'cool': True}, ['SUP1', 'SUP1', 'HELP1', 'VSS'],
     'drops one Vbe so that QHELP1 stays under 1.5 V Vce'),
    ('rppd', 'RREP1', {'w': '0.5e-6', 'l': '729.5e-6'}, ['VB1', 'BASE1'],
     '375 kohm, 50 x R_B1 in the same rppd width, so its drop tracks R_B1'),
    ('rhigh', 'RBLEED1', {'w': '0.5e-6', 'l': '50.6e-6'}, ['VB1', 'VSS'],
     '150 kohm, about 5 uA so that QHELP1 runs at a defined current'),
    ('hvn', 'MPULL1', mos('0.3u', '20u', 1), ['HELP1', 'VDD', 'VSS', 'VSS'],
     'weak pull-down, about 2 uA, holds HELP1 low when IREF is absent'),
    ('cap', 'CMIL1', {'w': '10e-6', 'l': '10e-6'}, ['FEED1', 'BASE1'],
     '0.15 pF Miller cap, sets the dominant pole of the helper loop'),
    ('cap', 'CVB1', {'w': '36.5e-6', 'l': '36.5e-6'}, ['VB1', 'VSS'],
     '2 pF, VB1 decoupling, larger values erode the loop phase margin'),
    ('cap', 'CFEED1', {'w': '26e-6', 'l': '26e-6'}, ['FEED1', 'VSS'],
     '1 pF, limits the FEED1 slew when IREF steps on'),
]

chain2 = [
    ('npn', 'QREF2', {'nx': 1, 'cool': True}, ['COLL2', 'BASE2', 'EMIT2', 'VSS'],
     'Nx = 1 against 4 x Nx = 10 in Q3, ratio 40'),
    ('npn', 'QHELP2', {'nx': 1, 'cool': True}, ['HELP2', 'FEED2', 'VB2', 'VSS'],
     'beta helper, drives VB2'),
    ('npn', 'QSHIFT2', {'nx': 1, 'cool': True}, ['FEED2', 'FEED2', 'COLL2', 'VSS'],
     'drops one Vbe so that QREF2 sees about 0.8 V'),
    ('npn', 'QDROP2', {'nx': 1, 'cool': True}, ['SUP2', 'SUP2', 'HELP2', 'VSS'],
     'drops one Vbe so that QHELP2 stays under 1.5 V Vce'),
    ('rsil', 'REMIT2', {'w': '1e-6', 'l': '114.1e-6'}, ['EMIT2', 'VSS'],
     '800 ohm, 40 x Re3 in rsil'),
    ('rppd', 'RREP2', {'w': '0.5e-6', 'l': '583.6e-6'}, ['VB2', 'BASE2'],
     '300 kohm, 40 x R_B2 in the same rppd width'),
    ('rhigh', 'RBLEED2', {'w': '0.5e-6', 'l': '50.6e-6'}, ['VB2', 'VSS'],
     '150 kohm, about 5 uA through QHELP2'),
    ('hvn', 'MPULL2', mos('0.3u', '20u', 1), ['HELP2', 'VDD', 'VSS', 'VSS'],
     'weak pull-down, about 2 uA, holds HELP2 low when stage 2 or IREF is off'),
    ('hvn', 'MOFF2', mos('2u', '0.45u', 1), ['VB2', 'S2_OFF', 'VSS', 'VSS'],
     'pulls VB2 to VSS in LG, sinks only the charge of CVB2'),
    ('cap', 'CMIL2', {'w': '10e-6', 'l': '10e-6'}, ['FEED2', 'BASE2'],
     '0.15 pF Miller cap, as CMIL1'),
    ('cap', 'CVB2', {'w': '36.5e-6', 'l': '36.5e-6'}, ['VB2', 'VSS'],
     '2 pF, VB2 decoupling'),
    ('cap', 'CFEED2', {'w': '26e-6', 'l': '26e-6'}, ['FEED2', 'VSS'],
     '1 pF, as CFEED1'),
]

logic = [
    ('hvn', 'MINVN1', mos('1u', '0.45u', 1), ['S2_OFF', 'S2_ON', 'VSS', 'VSS'],
     'S2_OFF is the complement of S2_ON'),
    ('hvp', 'MINVP1', mos('2u', '0.4u', 1), ['S2_OFF', 'S2_ON', 'VDD', 'VDD'],
     'minimum-size inverter, light load'),
    ('hvn', 'MINVN2', mos('1u', '0.45u', 1), ['S2_BUF', 'S2_OFF', 'VSS', 'VSS'],
     'S2_BUF follows S2_ON'),
    ('hvp', 'MINVP2', mos('4u', '0.4u', 1), ['S2_BUF', 'S2_OFF', 'VDD', 'VDD'],
     'drives the gate of MPUP2'),
]

turn_on = [
    ('rhigh', 'RHGATE', {'w': '0.5e-6', 'l': '67.5e-6'}, ['IREF', 'HGATE'],
     '200 kohm, 0.5 us with CHGATE; carries no DC current'),
    ('cap', 'CHGATE', {'w': '40.8e-6', 'l': '40.8e-6'}, ['VDD', 'HGATE'],
     '2.5 pF to VDD holds the helper PMOS off as the supply ramps'),
    ('hvp', 'MPASS2', mos('2u', '0.4u', 1), ['HPASS2', 'S2_OFF', 'HGATE', 'VDD'],
     'passes HGATE to the stage-2 helper gate while stage 2 is on'),
    ('rhigh', 'RHGATE2', {'w': '0.5e-6', 'l': '67.5e-6'}, ['HPASS2', 'HGATE2'],
     '200 kohm, 0.5 us with CHGATE2 at every stage-2 turn-on'),
    ('cap', 'CHGATE2', {'w': '40.8e-6', 'l': '40.8e-6'}, ['VDD', 'HGATE2'],
     '2.5 pF'),
    ('hvp', 'MPUP2', mos('1u', '0.4u', 1), ['HGATE2', 'S2_BUF', 'VDD', 'VDD'],
     'holds MHELP2 off while stage 2 is off'),
]

cascode = [
    ('rppd', 'RTOP1', {'w': '0.5e-6', 'l': '24.8e-6'}, ['VDD', 'VCAS1'],
     '12.9 kohm, sets about 45 uA in the divider'),
    ('rppd', 'RMID1', {'w': '0.5e-6', 'l': '16.27e-6'}, ['VCAS1', 'DIV1A'],
     '8.5 kohm, sets VCAS1 near 1.9 V at 2.5 V'),
    ('npn', 'QCAS1A', {'nx': 1}, ['DIV1A', 'DIV1A', 'DIV1B', 'VSS'],
     'two diodes, so VCAS1 falls about 1.3 mV/K with the cascode Vbe'),
    ('npn', 'QCAS1B', {'nx': 1}, ['DIV1B', 'DIV1B', 'VSS', 'VSS'],
     'second diode of the VCAS1 divider'),
    ('cap', 'CCAS1', {'w': '51.6e-6', 'l': '51.6e-6'}, ['VCAS1', 'VSS'],
     '4 pF, RF ground at the Q2 bases, 16 ohm at 2.44 GHz'),
    ('rppd', 'RTOP2', {'w': '0.5e-6', 'l': '24.8e-6'}, ['VDD', 'VCAS2'],
     '12.9 kohm, as RTOP1'),
    ('rppd', 'RMID2', {'w': '0.5e-6', 'l': '16.27e-6'}, ['VCAS2', 'DIV2A'],
     '8.5 kohm, as RMID1'),
    ('npn', 'QCAS2A', {'nx': 1}, ['DIV2A', 'DIV2A', 'DIV2B', 'VSS'],
     'as QCAS1A'),
    ('npn', 'QCAS2B', {'nx': 1}, ['DIV2B', 'DIV2B', 'VSS', 'VSS'],
     'as QCAS1B'),
    ('cap', 'CCAS2', {'w': '51.6e-6', 'l': '51.6e-6'}, ['VCAS2', 'VSS'],
     '4 pF, RF ground at the Q4 bases'),
]

write(TARGET, 'lna_bias: beta-helper bias and cascode dividers', [NOTE_MOS, NOTE_BODY, NOTE_CAP, NOTE_SELFT, NOTE_TURN_ON],
      ['IREF', 'S2_ON', 'VB1', 'VB2', 'VCAS1', 'VCAS2', 'VDD', 'VSS'],
      [('IREF mirror', mirror), ('Stage-1 reference', chain1), ('Stage-2 reference', chain2),
       ('Stage-2 enable', logic), ('Helper turn-on', turn_on), ('Cascode dividers', cascode)], script='draw_lna_bias.py')
