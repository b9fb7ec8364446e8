# Small layouts for the tests of layout/latchup.drc, written as GDS into the folder $out
# Run as: klayout -b -r tests/cases/latchup/draw.rb -rd out=DIR

raise "draw.rb: no output folder given (-rd out=DIR)" unless $out && !$out.empty?

ACTIV = [1, 0]
PSD = [14, 0]
NWELL = [31, 0]

def draw(name)
  layout = RBA::Layout.new
  layout.dbu = 0.001
  cell = layout.create_cell("latchup_case")
  paint = lambda do |layer, x1, y1, x2, y2|
    cell.shapes(layout.layer(*layer)).insert(RBA::DBox.new(x1, y1, x2, y2))
  end
  yield paint
  layout.write(File.join($out, "#{name}.gds"))
end

# Substrate tie 2 um square with its lower left corner at x y
def tie(paint, x, y)
  paint.call(ACTIV, x, y, x + 2, y + 2)
  paint.call(PSD, x - 0.03, y - 0.03, x + 2.03, y + 2.03)
end

# N+ strip 2 um by 60 um with a substrate tie beside its lower end only
draw("far") do |paint|
  paint.call(ACTIV, 0, 0, 2, 60)
  tie(paint, -3, 0)
end

# The same strip 36 um long, with a tie beside each end
draw("near") do |paint|
  paint.call(ACTIV, 0, 0, 2, 36)
  tie(paint, -3, 0)
  tie(paint, -3, 34)
end

# As near, but the upper tie stands in an n-well, where P+ is no substrate tie
draw("well_tie") do |paint|
  paint.call(ACTIV, 0, 0, 2, 36)
  tie(paint, -3, 0)
  tie(paint, -3, 34)
  paint.call(NWELL, -4, 33, -0.5, 37)
end

# As near, but the upper tie has no pSD, so it is N+ itself
draw("no_implant") do |paint|
  paint.call(ACTIV, 0, 0, 2, 36)
  tie(paint, -3, 0)
  paint.call(ACTIV, -3, 34, -1, 36)
end

# A long N+ strip inside an n-well, which LU.b leaves alone, and a short one near a tie outside
draw("in_well") do |paint|
  paint.call(NWELL, -1, -1, 3, 61)
  paint.call(ACTIV, 0, 0, 2, 60)
  paint.call(ACTIV, 10, 0, 12, 2)
  tie(paint, 14, 0)
end

# Substrate ties alone: no N+ outside an n-well to check
draw("ties_only") do |paint|
  tie(paint, -3, 0)
end
