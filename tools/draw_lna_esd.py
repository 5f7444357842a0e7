# Draw the lna_esd schematic
import os
import string

NOTES = [
    "Each diode is 17 npn13G2 of Nx = 10 with base and collector tied as the anode, which keeps 0.5 A within the model's 3 mA per Nx.",
    'R1 and R2 hold up_mid at VDD/2 to give each up diode half the supply in reverse (1.31 V at 2.625 V).',
    'The esd_cap bench reads 581 fF and 563 uS added at the pad at 2.44 GHz at tt, and 686 fF and 854 uS at slow.',
    'Most of the conductance is the substrate resistance behind the collector-substrate capacitance of QUP1.',
]
count = 17
letters = string.ascii_uppercase[:count]
out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       'T {Drawn by tools/draw_lna_esd.py from its own lists; edit the script and run it again.} -400 -640 0 0 0.2 0.2 {}']
labels = 0
def lab(x, y, net, flip):
    global labels
    labels += 1
    out.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} lab={net}}}')

out.append('T {Input ESD, dual stacked diodes} -400 -580 0 0 0.6 0.6 {}')
for i, line in enumerate(NOTES):
    out.append('T {' + line + '} -400 ' + str(-490 + 30 * i) + ' 0 0 0.3 0.3 {}')

# ports in order
for i, p in enumerate(['PAD', 'VDD', 'VSS']):
    out.append(f'C {{iopin.sym}} -380 {-260 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}')

# divider
out.append('C {sg13g2_pr/rhigh.sym} -300 0 0 0 {name=R1 w=0.5e-6 l=420e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}')
lab(-300, -30, 'VDD', 1); lab(-300, 30, 'up_mid', 1)
out.append('T {Carries 0.9 uA, over 700 times the 105 C} -200 -20 0 0 0.2 0.2 {}')
out.append('T {collector-substrate leakage of QUP2 (1.2 nA)} -200 0 0 0 0.2 0.2 {}')
out.append('C {sg13g2_pr/rhigh.sym} -300 160 0 0 {name=R2 w=0.5e-6 l=420e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}')
lab(-300, 130, 'up_mid', 1); lab(-300, 190, 'VSS', 1)
out.append('T {Equal to R1 to hold up_mid at VDD/2} -200 150 0 0 0.2 0.2 {}')

# columns: name, anode, cathode, heading
columns = [
    ('QUP1', 'PAD', 'up_mid', 'up stack, pad side'),
    ('QUP2', 'up_mid', 'VDD', 'up stack, VDD side'),
    ('QDN1', 'down_mid', 'PAD', 'down stack, pad side'),
    ('QDN2', 'VSS', 'down_mid', 'down stack, VSS side'),
]
for column, (prefix, anode, cathode, heading) in enumerate(columns):
    x = 200 + 600 * column
    out.append(f'T {{{heading}}} {x - 60} -120 0 0 0.3 0.3 {{}}')
    for row, letter in enumerate(letters):
        y = 100 * row
        out.append(f'C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={prefix}{letter} model=npn13G2 spiceprefix=X Nx=10}}')
        lab(x + 20, y - 30, anode, 1)
        lab(x - 20, y, anode, 0)
        lab(x + 20, y + 30, cathode, 1)
        lab(x + 20, y, 'VSS', 1)
        out.append(f'T {{17 in parallel carry 0.5 A at 2.9 mA per Nx}} {x + 150} {y - 10} 0 0 0.2 0.2 {{}}')
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'design', 'lna_esd.sch'), 'w').write('\n'.join(out) + '\n')
