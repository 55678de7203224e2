COLUMN_PORTS = ("colp refn outp outn fbp fbn sump sumn vdd vss vbn vbp vcp vcn cmfb vcm vbcm "
                "phi1 phi1_b phi2 phi2_b phi_az phi_az_b").split()
BIAS_PORTS = "vdd vss vbn vbp vcp vcn vcm vbcm".split()
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def elements(deck):
    """Each top-level element of the netlisted bench by name, as its words, and each plain .param's value."""
    found, inside = {}, False
    for line in joined(deck):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword == ".param" and len(words) == 4:
            found[words[1].lower()] = words[3].lower()
        elif not inside and not keyword.startswith((".", "*")):
            found[keyword] = [word.lower() for word in words]
    return found


def joined(deck):
    lines = []
    for line in deck.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line)
    return lines


def ports(words, names):
    return dict(zip(names, words[1:1 + len(names)]))


def seconds(text):
    text = text.replace(" ", "").lower()
    for unit in ("us", "ns", "s"):
        if text.endswith(unit):
            text = text[:-len(unit)] + {"us": "u", "ns": "n", "s": ""}[unit]
            break
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)
