# ============================================================
#  tm_proof.py - shifted copy of the extracted column
# ============================================================

import re

COLUMN = "passim_column"
SHIFTED_COLUMN = "passim_column_shifted"
INPUT_DEVICE = "XMIN1"
SOURCE = "VSHIFT"

# Nodes of the BL input device in the flat extracted column
DRAIN = "xsense_x1"
GATE = "xsense_blg"
SHIFTED_GATE = "xsense_blg_shifted"

# The BLB input gate and the isolation's gate, at which the input split is taken
BAR_GATE = "xsense_blbg"
ISOLATION = "xsense_seiso"


def subcircuit(netlist, name):
    """The first definition of a subcircuit, as ngspice keeps it, with continuation lines joined."""
    text = re.sub(r"\n[ \t]*\+", " ", netlist)
    found = re.search(rf"(?ims)^\.subckt[ \t]+{re.escape(name)}[ \t].*?^\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return found.group(0)


def fingers(schematic, device):
    """The ng of one device line of a schematic netlist (1 without ng)."""
    for line in re.sub(r"\n[ \t]*\+", " ", schematic).split("\n"):
        words = line.split()
        if words and words[0].lower() == device.lower():
            found = re.search(r"(?i)\bng\s*=\s*(\d+)", line)
            return int(found.group(1)) if found else 1
    raise ValueError(f"no device {device} in the schematic")


def input_device(words):
    """True for a kit MOS with its gate on GATE and a diffusion on DRAIN."""
    if len(words) < 6 or words[0][0].lower() not in "xm" or not re.fullmatch(r"(?i)sg13_\w*mos", words[5]):
        return False
    drain, gate, source = (word.lower() for word in words[1:4])
    # Either diffusion may come out as the drain of an extracted device
    return gate == GATE and DRAIN in (drain, source)


def shifted_column(netlist, halves):
    """passim_column copied as passim_column_shifted, with the gates of its BL input devices
    moved onto SHIFTED_GATE, which SOURCE holds below GATE.

    halves is the number of devices that the layout splits the input device into; any other
    count raises ValueError, so a changed extraction cannot leave part of the pair unshifted.
    """
    lines, moved = [], 0
    for line in subcircuit(netlist, COLUMN).split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = SHIFTED_COLUMN
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            lines.append(f"{SOURCE} {GATE} {SHIFTED_GATE} 0")
            line = f".ends {SHIFTED_COLUMN}"
        elif input_device(words):
            words[2] = SHIFTED_GATE
            line = " ".join(words)
            moved += 1
        lines.append(line)

    if moved == 0:
        raise ValueError(f"no device of {COLUMN} has its gate on {GATE} and a diffusion on {DRAIN}")
    if moved != halves:
        raise ValueError(f"{COLUMN} holds a count of {moved} devices with the gate on {GATE} and a diffusion "
                         f"on {DRAIN}, against the {halves} halves of {INPUT_DEVICE}")
    return "\n".join(lines) + "\n"
