import inspect
import pathlib
import tomllib

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

# SLICE TEMPLATE
# lclayout runs this file without __file__, so the path comes from the code object.
here = pathlib.Path(inspect.currentframe().f_code.co_filename).resolve().parent
with open(here / "slice.toml", "rb") as template_file:
    template = tomllib.load(template_file)

nm = 1
um = 1000
db_unit = 1e-9


def _dbu(value_um):
    return int(round(value_um * um))


# lclayout's metal1 is the kit's li1 and its metal2 is met1. The slice's own met2
# pins are added by the finishing step.
output_map = {
    l_ndiffusion: [(65, 20), (93, 44)],      # diff, nsdm
    l_pdiffusion: [(65, 20), (94, 20)],      # diff, psdm
    l_poly: (66, 20),
    l_poly_contact: (66, 44),
    l_pdiff_contact: (66, 44),
    l_ndiff_contact: (66, 44),
    l_metal1: (67, 20),
    l_metal1_label: (67, 5),
    l_via1: (67, 44),                        # mcon
    l_metal2: (68, 20),
    l_metal2_label: (68, 5),
    l_metal2_pin: (68, 16),
    l_abutment_box: (235, 4),
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# THICK-OXIDE RULES
# Values are the kit's periphery rules for g5v0d10v5 devices.
gate_length = 500 * nm                       # minimum L of the 5 V devices
gate_extension = 130 * nm                    # poly.8
minimum_gate_width_nfet = 420 * nm           # diff/tap.2
minimum_gate_width_pfet = 420 * nm
transistor_channel_width_sizing = 1

licon_size = 170 * nm                        # licon.1
mcon_size = 170 * nm                         # ct.1
via1_size = 150 * nm                         # via.1a
tap_licon_enclosure = 120 * nm               # licon.7, in one direction
diff_licon_enclosure = 60 * nm               # licon.5c, in one direction
li1_width = 170 * nm                         # li.1
met1_mcon_enclosure = 60 * nm                # ct.5, in one direction
met1_via1_enclosure = (55 * nm, 85 * nm)     # via.4a, via.5a
met2_via1_enclosure = (55 * nm, 85 * nm)     # m2.4, m2.5
met2_width = 140 * nm                        # m2.1
nwell_tap_enclosure = 330 * nm               # diff/tap.19 for MV taps
nwell_pdiff_enclosure = 330 * nm             # diff/tap.17 for MV diffusion
nwell_ndiff_spacing = 340 * nm               # diff/tap.9 for MV diffusion
hvi_min_spacing = 700 * nm                   # hvi.2a

min_spacing = {
    (l_ndiffusion, l_ndiffusion): 300 * nm,  # difftap.15a
    (l_pdiffusion, l_pdiffusion): 300 * nm,
    (l_ndiffusion, l_pdiffusion): 300 * nm,
    (l_ndiffusion, l_poly_contact): 190 * nm,  # licon.14
    (l_pdiffusion, l_poly_contact): 235 * nm,  # licon.9 with psdm.5a
    (l_nwell, l_nwell): 2000 * nm,           # nwell.8 between HV wells
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 0,
    (l_nwell, l_ndiffusion): nwell_ndiff_spacing,
    (l_poly, l_ndiffusion): 75 * nm,         # poly.4
    (l_poly, l_pdiffusion): 75 * nm,
    (l_poly, l_poly): 210 * nm,              # poly.2
    (l_poly, l_ndiff_contact): 55 * nm,      # licon.11
    (l_poly, l_pdiff_contact): 55 * nm,
    (l_ndiff_contact, l_ndiff_contact): 170 * nm,  # licon.2
    (l_pdiff_contact, l_pdiff_contact): 170 * nm,
    (l_ndiff_contact, l_pdiff_contact): 170 * nm,
    (l_poly_contact, l_poly_contact): 170 * nm,
    (l_poly_contact, l_ndiff_contact): 170 * nm,
    (l_poly_contact, l_pdiff_contact): 170 * nm,
    (l_metal1, l_metal1): 170 * nm,          # li.3
    (l_via1, l_via1): 190 * nm,              # ct.2
    (l_metal2, l_metal2): 140 * nm,          # m1.2
}

minimum_width = {
    l_ndiffusion: 290 * nm,                  # diff/tap.14
    l_pdiffusion: 290 * nm,
    l_poly: gate_length,
    l_metal1: li1_width,
    l_metal2: 140 * nm,                      # m1.1
}

# Taps are drawn by the finishing step at the template's places, so lclayout's
# own tap search is given an enclosure that no well can meet.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 60 * nm,  # licon.5c on every side
    (l_pdiffusion, l_pdiff_contact): 60 * nm,
    (l_poly, l_poly_contact): 80 * nm,       # licon.8a
    (l_metal1, l_ndiff_contact): 80 * nm,    # li.5
    (l_metal1, l_pdiff_contact): 80 * nm,
    (l_metal1, l_poly_contact): 80 * nm,
    (l_metal1, l_via1): 0,                   # ct.4
    (l_metal2, l_via1): met1_mcon_enclosure,
    (l_nwell, l_pdiffusion): nwell_pdiff_enclosure,
    (l_nplus, l_ndiff_contact): tap_licon_enclosure,
    (l_pplus, l_pdiff_contact): tap_licon_enclosure,
    (l_nwell, l_nplus): 1000 * um,
    (l_pwell, l_pplus): 1000 * um,
}

minimum_notch = {
    l_ndiffusion: 300 * nm,
    l_pdiffusion: 300 * nm,
    l_poly: 210 * nm,
    l_metal1: 170 * nm,
    l_metal2: 140 * nm,
    l_nwell: 2000 * nm,
}

min_area = {
    l_metal1: 56100,                         # li.6, 0.0561 um2
    l_metal2: 83000,                         # m1.6, 0.083 um2
}

connectable_layers = {l_nwell, l_pwell, l_poly}

via_size = {
    l_poly_contact: licon_size,
    l_ndiff_contact: licon_size,
    l_pdiff_contact: licon_size,
    l_via1: mcon_size,
}

# SLICE GEOMETRY
routing_grid_pitch_x = _dbu(template["track_pitch_um"])
unit_cell_width = 2 * routing_grid_pitch_x   # gate pitch of two tracks
unit_cell_height = _dbu(template["height_um"])
power_rail_width = _dbu(template["rail_width_um"])
transistor_offset_y = _dbu(template["lclayout"]["transistor_offset_um"])
routing_grid_pitch_y = _dbu(template["lclayout"]["grid_pitch_y_um"])
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 0

grid_ys = list(range(0, unit_cell_height + 1, routing_grid_pitch_y))
if grid_ys[-1] != unit_cell_height:
    grid_ys.append(unit_cell_height)

# Rails on li1 and met1, stitched by mcon. Signal pins are met1.
power_layer = [l_metal1, l_metal2]
pin_layer = l_metal2
minimum_pin_width = 260 * nm

# ROUTING
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
    l_metal2: "hv",
}

wire_width = {
    l_ndiffusion: 290 * nm,
    l_pdiffusion: 290 * nm,
    l_poly: gate_length,
    l_metal1: li1_width,
    l_metal2: 260 * nm,                      # wide enough for via1 at a pin
}
wire_width_horizontal = dict(wire_width)

orientation_change_penalty = 100000

# Costs per nm and per via. A net's route must stay well below the 1e7 that
# lclayout charges for each pin, or the router joins parts through the pin.
weights_horizontal = {
    l_ndiffusion: 1000,
    l_pdiffusion: 1000,
    l_poly: 50,
    l_metal1: 10,
    l_metal2: 20,
}
weights_vertical = dict(weights_horizontal)

via_weights = {
    (l_metal1, l_ndiffusion): 1500,
    (l_metal1, l_pdiffusion): 1500,
    (l_metal1, l_poly): 1500,
    (l_metal1, l_metal2): 3000,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
