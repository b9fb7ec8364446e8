# LU.b of the kit's rules, held for every part of each N+ region
# Run as: klayout -b -r layout/latchup.drc -rd input=GDS -rd report=LYRDB
# The kit's deck passes a whole N+ region once any part of it comes within reach of a substrate
# tie, so a long source strip with a tie at one end passes there. Here every part must be within
# 20 um, as the rule is written. The deck exits non-zero on any marker and on a missing input.

raise "latchup.drc: no input given (-rd input=GDS)" unless $input && !$input.empty?
raise "latchup.drc: no report given (-rd report=LYRDB)" unless $report && !$report.empty?
raise "latchup.drc: cannot read #{$input}" unless File.readable?($input)

source($input)
report("LU.b on every part of N+ Activ", $report)
deep

# LAYERS
activ = polygons(1, 0)
nsd_block = polygons(7, 21)
psd = polygons(14, 0)
nwell = polygons(31, 0)
pwell_block = polygons(46, 21)
digisub = polygons(60, 0)

# DERIVED REGIONS
# As in the kit's deck: p-well is everything outside n-well, p-well block and the digisub rim.
digisub_rim = digisub.not(digisub.sized(-1.nm))
pwell = extent.sized(0.0).not(pwell_block).not(nwell).not(digisub_rim)
nactiv = activ.not(psd.join(nsd_block))
ptap = activ.and(psd).and(pwell)
nact_fet = nactiv.and(pwell)

# REACH OF THE TIES
# Grown in 0.5 um steps with octagonal corners, as the kit's deck grows them
reach = ptap
40.times { reach = reach.sized(0.5.um, octagon_limit) }

# RULE
too_far = nact_fet.not(reach)
too_far.output("LU.b", "Max. space from each part of N+Activ outside NWell to a substrate tie is 20.0 um")

count = too_far.count
puts "latchup: LU.b #{count} markers, #{ptap.count} substrate ties, #{nact_fet.count} N+ regions"
if count > 0
  span = too_far.bbox
  puts "latchup: markers span #{span.left} #{span.bottom} #{span.right} #{span.top} um"
end
if nact_fet.count == 0
  raise "latchup.drc: no N+ Activ outside NWell in #{$input}, so the layers were not read"
end
exit(count == 0 ? 0 : 1)
