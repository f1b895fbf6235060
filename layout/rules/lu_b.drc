# LU.b: every part of the N+ area outside NWell within 20 um of a substrate tie

[["input", $input], ["topcell", $topcell], ["report", $report]].each do |name, value|
  raise "lu_b.drc needs -rd #{name}=..." if value.to_s.empty?
end

source($input, $topcell)
flat
unit = source.layout.dbu
REACH = 20.0

# layers
activ = input(1, 0)
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0)

nplus = activ - nwell - psd - gatpoly
ties = (activ & psd) - nwell - gatpoly

# report
rdb = RBA::ReportDatabase.new("own rules: LU.b")
rdb.description = "own rules: LU.b"
rdb.top_cell_name = $topcell
rdb.generator = "layout/rules/lu_b.drc"
rdb_cell = rdb.create_cell($topcell)
category = rdb.create_category("LU.b")
category.description = "N+ area outside NWell farther than #{'%.2f' % REACH} um from a substrate tie"

def um(value, unit)
  "%.3f" % (value * unit)
end

# The disc is a polygon drawn around the circle, with its edges touching the circle on the axes
# and its corners less than 2 nm outside after rounding to the grid. Distances along the axes are
# then exact, and an N+ point can pass up to 2 nm beyond the reach between them.
def disc(radius)
  count = 4 * [2, (Math::PI / Math.acos(1.0 / (1.0 + 1.0 / radius)) / 4.0).ceil].max
  corner = radius / Math.cos(Math::PI / count)
  points = (0...count).map do |index|
    angle = Math::PI * (2 * index + 1) / count
    RBA::Point.new((corner * Math.cos(angle)).round, (corner * Math.sin(angle)).round)
  end
  RBA::Polygon.new(points)
end

# Ties are cut into convex pieces first, because the Minkowski sum of a ring with its hole is
# about fifteen times slower than that of its pieces.
def convex_pieces(region)
  pieces = []
  region.each { |polygon| polygon.decompose_convex.each { |piece| pieces << RBA::Polygon.new(piece) } }
  pieces
end

# Parts that fit in one grid square are rounding left by the boolean and are taken as covered.
def beyond(area, pieces, radius)
  window = area.bbox.enlarged(radius + 1, radius + 1)
  shape = disc(radius)
  covered = RBA::Region.new
  pieces.each { |piece| covered.insert(piece.minkowski_sum(shape, false)) if piece.bbox.overlaps?(window) }
  rest = RBA::Region.new
  (area - covered).each { |part| rest.insert(part) if part.bbox.width > 1 || part.bbox.height > 1 }
  rest
end

# farthest distance by bisection, lower bound and what is left beyond it
def farthest(area, pieces, reach, limit)
  low = reach
  left = beyond(area, pieces, low)
  high = 2 * reach
  high *= 2 while high < limit && !beyond(area, pieces, high).is_empty?
  raise "LU.b: no bound found for the N+ area at #{area.bbox}" unless beyond(area, pieces, high).is_empty?
  while high - low > 1
    middle = (low + high) / 2
    rest = beyond(area, pieces, middle)
    if rest.is_empty?
      high = middle
    else
      low = middle
      left = rest
    end
  end
  [high, left]
end

# check
reach = (REACH / unit).round
tie_region = ties.data.merged
pieces = convex_pieces(tie_region)
uncovered = beyond(nplus.data.merged, pieces, reach).merged
extent = nplus.data.bbox + tie_region.bbox
limit = 2 * (Math.sqrt(extent.width**2 + extent.height**2).ceil + reach)

uncovered.each do |polygon|
  piece = RBA::Region.new(polygon)
  box = polygon.bbox
  item = rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
  item.add_value(polygon.to_dtype(unit))
  if tie_region.is_empty?
    item.add_value("N+ area from (#{um(box.left, unit)}, #{um(box.bottom, unit)}) to " \
                   "(#{um(box.right, unit)}, #{um(box.top, unit)}) has no substrate tie in the layout")
    next
  end
  distance, left = farthest(piece, pieces, reach, limit)
  parts = []
  left.each { |part| parts << part }
  spot = parts.max_by(&:area).bbox.center
  item.add_value("N+ area at (#{um(spot.x, unit)}, #{um(spot.y, unit)}) lies #{um(distance, unit)} um " \
                 "from the nearest substrate tie, uncovered part from (#{um(box.left, unit)}, #{um(box.bottom, unit)}) " \
                 "to (#{um(box.right, unit)}, #{um(box.top, unit)})")
end

rdb.save($report)
