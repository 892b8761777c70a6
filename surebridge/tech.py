"""SKY130 layers and drawing rules"""

# All lengths are integers in nm; the database unit is 1 nm.
GRID = 5

KIT_NAMES = ("sky130", "sky130A")

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
}

PIN_LAYER = {
    "li1": "li1_pin",
    "met1": "met1_pin",
    "met2": "met2_pin",
    "met3": "met3_pin",
    "met4": "met4_pin",
}

# Drawing rules under the kit's rule names, in nm (areas in nm2)
RULES = {
    "difftap.2": 420,     # transistor width
    "nwell.2a": 1270,     # n-well spacing
    "difftap.8": 180,     # n-well enclosure of p diffusion
    "difftap.10": 180,    # n-well enclosure of n-tap
    "poly.1a": 150,       # poly width, the shortest gate
    "poly.1b": 350,       # gate length of pfet_01v8_lvt
    "poly.2": 210,        # poly spacing
    "poly.8": 130,        # poly end-cap beyond diffusion
    "licon.1": 170,       # licon size
    "licon.2": 170,       # licon spacing
    "licon.5c": 60,       # diffusion enclosure of licon, one direction
    "licon.7": 120,       # tap enclosure of licon, one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon, one direction
    "licon.9": 235,       # poly licon to p diffusion (with psdm.5a)
    "licon.11": 55,       # diffusion licon to gate
    "licon.15": 100,      # npc enclosure of poly licon
    "npc.2": 270,         # npc spacing
    "li.1": 170,          # li1 width
    "li.5": 80,           # li1 enclosure of licon, one direction
    "li.6": 56100,        # li1 area
    "ct.1": 170,          # mcon size
    "ct.2": 190,          # mcon spacing
    "m1.2": 140,          # met1 spacing
    "m1.5": 60,           # met1 enclosure of mcon, one direction
    "via.1a": 150,        # via size
    "via.2": 170,         # via spacing
    "via.4a": 55,         # met1 enclosure of via
    "via.5a": 85,         # met1 enclosure of via, one direction
    "m2.2": 140,          # met2 spacing
    "m2.5": 85,           # met2 enclosure of via, one direction
    "via2.1a": 200,       # via2 size
    "via2.2": 200,        # via2 spacing
    "via2.4": 40,         # met2 enclosure of via2
    "via2.4a": 85,        # met2 enclosure of via2, one direction
    "m3.2": 300,          # met3 spacing
    "m3.4": 65,           # met3 enclosure of via2
    "m3.6": 240000,       # met3 area
    "nsd.1": 380,         # implant spacing
    "nsd.5a": 125,        # implant enclosure of diffusion and tap
    "lvtn.4b": 180,       # lvtn enclosure of the gate
    "LU.2": 15000,        # diffusion to the nearest tap
    "poly.9": 480,        # poly resistor to poly, diffusion and tap
    "P+ poly.1a": 350,    # res_xhigh_po body width and length (Magic)
    "licon.1b": 190,      # licon width inside a precision resistor
    "licon.1c": 2000,     # licon length inside a precision resistor
    "licon.2c": 510,      # slotted licon spacing
    "rpm.3": 200,         # urpm enclosure of the precision resistor
    "rpm.5": 95,          # npc enclosure of the precision resistor
    "capm.1": 1000,       # capm width
    "capm.2b": 1200,      # spacing of met3 bottom plates
    "capm.3": 140,        # met3 enclosure of capm
    "capm.4": 140,        # capm enclosure of via3
    "capm.11": 500,       # capm to met3 that is no bottom plate
    "via3.1": 200,        # via3 size
    "via3.2": 200,        # via3 spacing
    "m4.2": 300,          # met4 spacing
}

# Kit devices and their smallest legal sizes, in nm
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "polarity": "n",
                  "min_w": RULES["difftap.2"], "min_l": RULES["poly.1a"],
                  "min_l_rule": "poly.1a"},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "polarity": "p",
                  "min_w": RULES["difftap.2"], "min_l": RULES["poly.1a"],
                  "min_l_rule": "poly.1a"},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p",
                      "min_w": RULES["difftap.2"], "min_l": RULES["poly.1b"],
                      "min_l_rule": "poly.1b", "implant": "lvtn"},
}


# Implant of n and p diffusion or tap
IMPLANT = {"n": "nsdm", "p": "psdm"}


def opposite(polarity):
    """The other of "n" and "p": the tap type of a body, or the body of a tap."""
    return "p" if polarity == "n" else "n"


def body_kind(device):
    """Tap type of a device's body: p-tap for an nfet, n-tap for a pfet."""
    return opposite(DEVICES[device]["polarity"])


def check_kit(name):
    if name not in KIT_NAMES:
        raise ValueError(f"kit {name!r} is not on this machine; the library draws only for sky130")
    return name
