# READING
def instances(text, cell):
    """Instances of one .subckt as (name, nets, model), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split('$')[0].strip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line and not line.startswith('*'):
            lines.append(line)

    body = None
    closed = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == '.subckt' and len(words) > 1 and words[1] == cell:
            if body is not None:
                raise ValueError('.subckt %s appears twice' % cell)
            body = []
        elif body is not None and not closed:
            if keyword == '.ends':
                closed = True
            else:
                body.append(words)
    if body is None:
        raise ValueError('no .subckt %s' % cell)
    if not closed:
        raise ValueError('.subckt %s has no .ends' % cell)

    found = []
    for words in body:
        if not words[0][0] in 'xX':
            continue
        nets = [word for word in words[1:] if '=' not in word]
        if len(nets) < 2:
            raise ValueError('instance %s has no model' % words[0])
        found.append((words[0], nets[:-1], nets[-1]))
    return found


# MOS DEVICES
def transistors(found, model, gate, channel):
    """Names of the MOS instances of one model whose gate is gate and whose drain and
    source are the two nets of channel, in either order. Each finger or parallel piece
    that an extraction writes apart is one more name."""
    names = []
    for name, nets, kind in found:
        if kind != model:
            continue
        if len(nets) != 4:
            raise ValueError('%s %s has %d terminals, expected 4' % (kind, name, len(nets)))
        drain, control, source, _ = nets
        if control == gate and sorted((drain, source)) == sorted(channel):
            names.append(name)
    return names


# ILFD
# The core devices of the ilfd cell by model, gate and channel nets, which hold
# on the schematic and on every extraction of it
ILFD_CORE = {
    "m1a": ("sg13_hv_nmos", "gp", ("outp", "cm")),
    "m1b": ("sg13_hv_nmos", "gn", ("outn", "cm")),
    "m2": ("sg13_lv_nmos", "g2", ("outp", "outn")),
    "m4": ("sg13_lv_pmos", "g4", ("ct", "vdd")),
    "m3a": ("sg13_lv_nmos", "outn", ("outp", "vss")),
    "m3b": ("sg13_lv_nmos", "outp", ("outn", "vss")),
}
