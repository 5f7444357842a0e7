# Leaf schematic writer
import textwrap

PINS = {
    'npn': [('C', 20, -30), ('B', -20, 0), ('E', 20, 30), ('S', 20, 0)],
    'res': [('P', 0, -30), ('M', 0, 30)],
    'cap': [('c0', 0, -30), ('c1', 0, 30)],
    'nmos': [('D', 20, -30), ('G', -20, 0), ('S', 20, 30), ('B', 20, 0)],
    'pmos': [('D', 20, 30), ('G', -20, 0), ('S', 20, -30), ('B', 20, 0)],
}
SYM = {
    'npn': 'sg13g2_pr/npn13G2.sym', 'rppd': 'sg13g2_pr/rppd.sym', 'rsil': 'sg13g2_pr/rsil.sym',
    'rhigh': 'sg13g2_pr/rhigh.sym', 'cap': 'sg13g2_pr/cap_cmim.sym',
    'hvn': 'sg13g2_pr/sg13_hv_nmos.sym', 'hvp': 'sg13g2_pr/sg13_hv_pmos.sym',
    'lvn': 'sg13g2_pr/sg13_lv_nmos.sym', 'lvp': 'sg13g2_pr/sg13_lv_pmos.sym',
}
KIND = {'npn': 'npn', 'rppd': 'res', 'rsil': 'res', 'rhigh': 'res', 'cap': 'cap',
        'hvn': 'nmos', 'lvn': 'nmos', 'hvp': 'pmos', 'lvp': 'pmos'}
MODEL = {'hvn': 'sg13_hv_nmos', 'hvp': 'sg13_hv_pmos', 'lvn': 'sg13_lv_nmos', 'lvp': 'sg13_lv_pmos'}


def attrs(typ, name, p):
    if typ == 'npn':
        extra = ''
        if p.get('cool'):
            extra = ' format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"'
        return f'name={name} model=npn13G2 spiceprefix=X Nx={p["nx"]}{extra}'
    if typ in ('rppd', 'rsil', 'rhigh'):
        return f'name={name} w={p["w"]} l={p["l"]} model={typ} body=VSS spiceprefix=X b=0 m=1'
    if typ == 'cap':
        return f'name={name} model=cap_cmim w={p["w"]} l={p["l"]} m=1 spiceprefix=X'
    return f'name={name} l={p["l"]} w={p["w"]} ng={p["ng"]} m=1 model={MODEL[typ]} spiceprefix=X'


def write(path, title, notes, ports, groups, columns=4, dx=560, dy=300, script=''):
    out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    out.append(f'T {{Drawn by tools/{script} from its device table; edit the table and run it again.}} -40 -720 0 0 0.2 0.2 {{}}')
    out.append(f'T {{{title}}} -40 -680 0 0 0.6 0.6 {{}}')
    note_y = -600
    for note in notes:
        lines = textwrap.wrap(note, 80)
        text = '\n'.join(lines)
        out.append(f'T {{{text}}} -40 {note_y} 0 0 0.25 0.25 {{}}')
        note_y += 20 * len(lines) + 15
    for i, port in enumerate(ports):
        out.append(f'C {{iopin.sym}} 0 {-200 + 30 * i} 0 0 {{name=p{i + 1} lab={port}}}')
    label = 1
    y0 = -200 + 30 * len(ports) + 120
    row = 0
    for heading, devices in groups:
        out.append(f'T {{{heading}}} -40 {y0 + row * dy - 90} 0 0 0.4 0.4 {{}}')
        for k, (typ, name, p, nets, reason) in enumerate(devices):
            r, c = divmod(k, columns)
            x = 200 + c * dx
            y = y0 + (row + r) * dy
            out.append(f'C {{{SYM[typ]}}} {x} {y} 0 0 {{{attrs(typ, name, p)}}}')
            pins = PINS[KIND[typ]]
            assert len(nets) == len(pins), name
            for (pin, px, py), net in zip(pins, nets):
                flip = 1 if px >= 0 else 0
                out.append(f'C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{label} lab={net}}}')
                label += 1
            text = '\n'.join(textwrap.wrap(reason, 42))
            out.append(f'T {{{text}}} {x - 20} {y + 50} 0 0 0.2 0.2 {{}}')
        row += (len(devices) + columns - 1) // columns + 1
    open(path, 'w').write('\n'.join(out) + '\n')
