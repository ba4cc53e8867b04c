# Implant enclosure of active area on sky130: psdm round p+ diffusion and tap, nsdm round n+
# diffusion and tap, 0.125 um except on a butting edge (rules psd.5a and nsd.5a). The kit's
# KLayout deck does not check these, and Magic's rules see them only at butted junctions. A
# butting edge is one that p+ and n+ active share, with each implant stopping on it.
#
#   klayout -b -r layout/implant.drc -rd input=GDS -rd top_cell=CELL -rd report=LYRDB
#
# A layout with no active area, or none under an implant, is an error: there is nothing to judge.
source($input, $top_cell)
report("implant enclosure of active area", $report)

active = input(65, 20) + input(65, 44)
psdm = input(94, 20)
nsdm = input(93, 44)

p_active = active & psdm
n_active = active & nsdm
if p_active.is_empty? && n_active.is_empty?
  raise "no active area under an implant in #{$top_cell}"
end

# edges shared by p+ and n+ active, where each implant may stop on the edge
butting = p_active.edges & n_active.edges

psdm.enclosing(p_active, 0.125, euclidian).second_edges.not(butting)
  .output("psd.5a", "psd.5a : min. enclosure of diffusion or tap by psdm : 0.125 um (butting edges excepted)")
nsdm.enclosing(n_active, 0.125, euclidian).second_edges.not(butting)
  .output("nsd.5a", "nsd.5a : min. enclosure of diffusion or tap by nsdm : 0.125 um (butting edges excepted)")
