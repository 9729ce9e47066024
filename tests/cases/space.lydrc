<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>The least space of one layer by KLayout's DRC engine: the second method beside wide_space</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
# The least space of one layer, measured by KLayout's own DRC engine (a space check with the
# projection metric and a least parallel run), printed as "drc_space_um = VALUE": the second
# method beside design/pa_driver_5g/layout/checks/wide_space.py in tests/test_layout_checks.py.
#   klayout -b -r tests/cases/space.lydrc -rd gds=FILE -rd layer=10 [-rd run=1.0] [-rd window=1.0]
# run: the parallel run must be above it (um); window: spaces up to it are measured (um).
# No space found within the window prints "drc_space_um = none".
($gds &amp;&amp; $layer) || raise("give -rd gds=FILE -rd layer=N")
source($gds)
run = ($run || "1.0").to_f
window = ($window || "1.0").to_f
metal = input($layer.to_i, 0)
pairs = metal.space(window.um, projection, projection_limits((run + 0.001).um, nil))
dbu = source.layout.dbu
least = nil
pairs.data.each do |pair|
  d = pair.distance * dbu
  puts "drc_space %.3f at %s" % [d, pair.bbox.to_dtype(dbu).to_s]
  least = d if least.nil? || d &lt; least
end
puts(least.nil? ? "drc_space_um = none" : "drc_space_um = %.3f" % least)
</text>
</klayout-macro>
