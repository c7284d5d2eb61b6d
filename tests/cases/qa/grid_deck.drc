# QA grid case: the layer bindings and OFFGRID section of a KLayout deck, in the form of sky130A_mr.drc

OFFGRID = false
if $offgrid == "1" || $offgrid == "true"
  OFFGRID = true
end

m1_wildcard = "68/20"
nwell_wildcard = "64/20"

diff = input(65, 20)
tap = polygons(65, 44)
nwell = polygons(nwell_wildcard)
li = polygons(67, 20)
m1 = polygons(m1_wildcard)

if OFFGRID
log("OFFGRID-ANGLES section")

nwell.ongrid(0.005).output("nwell_OFFGRID", "x.1b : OFFGRID vertex on nwell")
diff.ongrid(0.005).output("diff_OFFGRID", "x.1b : OFFGRID vertex on diff")
tap.ongrid(0.005).output("tap_OFFGRID", "x.1b : OFFGRID vertex on tap")
li.ongrid(0.005).output("li_OFFGRID", "x.1b : OFFGRID vertex on li")
m1.ongrid(0.005).output("m1_OFFGRID", "x.1b : OFFGRID vertex on m1")
m1.with_angle(0 .. 45).output("m1_angle", "x.3a : non 45 degree angle m1")

end #OFFGRID
