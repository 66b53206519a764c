# INPUTS
[["input", $input], ["topcell", $topcell], ["report", $report]].each do |name, value|
  value.to_s.empty? && raise("hv_extra: no #{name} given, pass -rd #{name}=...")
end
File.file?($input) || raise("hv_extra: #{$input}: no such GDS")

# KLayout resolves a relative report path against the folder of the layout, not the working folder.
source(File.expand_path($input), $topcell)
report("choxstack thick-oxide and implant rules", File.expand_path($report))

# LAYERS
nwell = polygons(64, 20)
diff = polygons(65, 20)
tap = polygons(65, 44)
poly = polygons(66, 20)
licon = polygons(66, 44)
hvi = polygons(75, 20)
core = polygons(81, 2)
nsdm = polygons(93, 44)
psdm = polygons(94, 20)
npc = polygons(95, 20)
hvntm = polygons(125, 20)

# RULE VALUES
implant_enclosure = 0.125  # SKY130 periphery rules nsd.5a, nsd.5b, psd.5a and psd.5b, and sky130A Magic technology, cifoutput layers NSDM and PSDM
npc_enclosure = 0.1  # SKY130 periphery rules licon.15, and sky130A Magic technology, cifoutput layer NPC
hvntm_enclosure = 0.185  # SKY130 periphery rules hvntm.3, and sky130A Magic technology, cifoutput layer HVNTM

# The periphery rules give 0.18 for difftap.22, but the Magic technology grows hvi 0.185 around
# MV diffusion. The deck takes the stricter 0.185.
hvi_enclosure = 0.185  # SKY130 periphery rules difftap.22, and sky130A Magic technology, cifoutput layer HVI

# poly.14 only forbids a thick-oxide gate to straddle hvi and gives no distance. The deck keeps the
# whole poly shape of such a gate inside hvi, which is stricter than the gate area alone.
hvi_poly_enclosure = 0.0  # SKY130 periphery rules poly.14

# An enclosure rule is broken both by a short distance and by any part of the shape outside the
# enclosing layer, which the distance check alone does not see. Both go to the rule's category.
def check_enclosure(shapes, outer, value, rule, text)
  if value > 0
    shapes.enclosed(outer, value, euclidian).output(rule, text)
  end
  shapes.not(outer).output(rule, text)
end

# N+ AND P+ IMPLANTS
# Butted junctions get no exemption on the butting side, because no slice of choxstack has one.
n_diff = diff.overlapping(nsdm)
p_diff = diff.overlapping(psdm)
n_tap = tap.overlapping(nsdm)
p_tap = tap.overlapping(psdm)

check_enclosure(n_diff, nsdm, implant_enclosure, "nsd.5a", "nsd.5a : nsdm enclosure of N+ diff : #{implant_enclosure} um")
check_enclosure(n_tap, nsdm, implant_enclosure, "nsd.5b", "nsd.5b : nsdm enclosure of N tap : #{implant_enclosure} um")
check_enclosure(p_diff, psdm, implant_enclosure, "psd.5a", "psd.5a : psdm enclosure of P+ diff : #{implant_enclosure} um")
check_enclosure(p_tap, psdm, implant_enclosure, "psd.5b", "psd.5b : psdm enclosure of P tap : #{implant_enclosure} um")

straddle_text = "nsd/psd.8 : diff or tap under both nsdm and psdm"
diff.overlapping(nsdm).overlapping(psdm).output("nsd/psd.8", straddle_text)
tap.overlapping(nsdm).overlapping(psdm).output("nsd/psd.8", straddle_text)

bare_text = "nsd/psd.9 : diff or tap under neither nsdm nor psdm"
diff.not_overlapping(nsdm).not_overlapping(psdm).output("nsd/psd.9", bare_text)
tap.not_overlapping(nsdm).not_overlapping(psdm).output("nsd/psd.9", bare_text)

# NITRIDE POLY CUT
poly_licon = licon.overlapping(poly).not_overlapping(diff).not_overlapping(tap).not_inside(core)
check_enclosure(poly_licon, npc, npc_enclosure, "licon.15", "licon.15 : npc enclosure of poly licon outside areaid:core : #{npc_enclosure} um")

# THICK-OXIDE DEVICES
thick_diff = diff.interacting(hvi)
thick_tap = tap.interacting(hvi)

thick_n_diff = thick_diff.overlapping(nsdm).not_inside(nwell)
check_enclosure(thick_n_diff, hvntm, hvntm_enclosure, "hvntm.3", "hvntm.3 : hvntm enclosure of 5 V N+ diff : #{hvntm_enclosure} um")

hvi_text = "difftap.22 : hvi enclosure of thick-oxide diff and tap : #{hvi_enclosure} um"
check_enclosure(thick_diff, hvi, hvi_enclosure, "difftap.22", hvi_text)
check_enclosure(thick_tap, hvi, hvi_enclosure, "difftap.22", hvi_text)

thick_gate_poly = poly.overlapping(thick_diff)
check_enclosure(thick_gate_poly, hvi, hvi_poly_enclosure, "poly.14", "poly.14 : thick-oxide gate poly inside hvi")
