# Draw the lna_clamp schematic
import os

NOTES = [
    'The sg13_hv subcircuits compute as, ad, ps and pd from w and ng when none are given, so none are set here.',
    'M1 and M2 trip at 0.86 V with VDD at 2.5 V in a DC sweep at tt, about VDD/3. A trip at VDD/4 would sit at the threshold of M2.',
    'The clamp alone, held at 0.5 A, turned off after 0.5 us (fast) to 0.8 us (cold), well beyond the 100 ns pulse.',
    'The clamp_ramp bench reads 4.6 to 6.6 uA over the four corners, mostly the charging current of C1, M2 and M3.',
]
out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       'T {Drawn by tools/draw_lna_clamp.py from its own lists; edit the script and run it again.} -400 -640 0 0 0.2 0.2 {}']
labels = 0
def lab(x, y, net, flip):
    global labels
    labels += 1
    out.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} lab={net}}}')
def text(s, x, y, size=0.2):
    out.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

text('Rail clamp, RC triggered', -300, -460, 0.6)
for i, line in enumerate(NOTES):
    text(line, -300, -380 + 30 * i, 0.3)

for i, p in enumerate(['VDD', 'VSS']):
    out.append(f'C {{iopin.sym}} -280 {-140 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}')

# RC timer
out.append('C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=175e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}')
lab(0, -30, 'VDD', 1); lab(0, 30, 'trigger', 1)
text('90 kohm with C1 and the gate of M2 gives tau = 1.0 us at tt (ramp lag)', 40, -10)
out.append('C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=67e-6 l=67e-6 m=1 spiceprefix=X}')
lab(0, 170, 'trigger', 1); lab(0, 230, 'VSS', 1)
text('6.7 pF, since M2 adds about 3.5 pF once it conducts', 40, 190)

# trigger inverter
out.append('C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M1 l=0.45u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}')
lab(580, 0, 'trigger', 0); lab(620, -30, 'VDD', 1); lab(620, 0, 'VDD', 1); lab(620, 30, 'gate', 1)
text('500 um to charge the gate of M3 within a few ns', 700, -10)
out.append('C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M2 l=0.45u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}')
lab(580, 200, 'trigger', 0); lab(620, 170, 'gate', 1); lab(620, 200, 'VSS', 1); lab(620, 230, 'VSS', 1)
text('4 times M1 to hold the gate low while the supply ramps', 700, 190)

# clamp device
out.append('C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=M3 l=0.45u w=1000u ng=100 m=12 model=sg13_hv_nmos spiceprefix=X}')
lab(580, 420, 'gate', 0); lab(620, 390, 'VDD', 1); lab(620, 420, 'VSS', 1); lab(620, 450, 'VSS', 1)
text('12 mm in 1200 fingers of 10 um for 1.28 V at 0.5 A at slow (clamp alone)', 700, 410)
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'design', 'lna_clamp.sch'), 'w').write('\n'.join(out) + '\n')
