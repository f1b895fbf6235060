# Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), one report item per violating gap

[["input", $input], ["topcell", $topcell], ["report", $report]].each do |name, value|
  raise "wide_metal.drc needs -rd #{name}=..." if value.to_s.empty?
end

source($input, $topcell)
flat
unit = source.layout.dbu

# rule, layer name, layer, width above which a line is wide, least space, run above which it applies
RULES = [
  ["M1.e", "Metal1", [8, 0], 0.30, 0.22, 1.0],
  ["M1.f", "Metal1", [8, 0], 10.0, 0.60, 10.0],
  ["M2.e", "Metal2", [10, 0], 0.39, 0.24, 1.0],
  ["M2.f", "Metal2", [10, 0], 10.0, 0.60, 10.0],
  ["M3.e", "Metal3", [30, 0], 0.39, 0.24, 1.0],
  ["M3.f", "Metal3", [30, 0], 10.0, 0.60, 10.0],
  ["M4.e", "Metal4", [50, 0], 0.39, 0.24, 1.0],
  ["M4.f", "Metal4", [50, 0], 10.0, 0.60, 10.0],
  ["M5.e", "Metal5", [67, 0], 0.39, 0.24, 1.0],
  ["M5.f", "Metal5", [67, 0], 10.0, 0.60, 10.0],
  ["TM2.bR", "TopMetal2", [134, 0], 5.0, 5.0, 50.0]
]

# report
rdb = RBA::ReportDatabase.new("own rules: wide-metal spacing")
rdb.description = "own rules: wide-metal spacing"
rdb.top_cell_name = $topcell
rdb.generator = "layout/rules/wide_metal.drc"
rdb_cell = rdb.create_cell($topcell)
categories = {}
RULES.each do |rule, layer_name, _, width, space, run|
  categories[rule] = rdb.create_category(rule)
  categories[rule].description = "#{layer_name} space under #{'%.2f' % space} um beside a line wider than " \
                                 "#{'%.2f' % width} um over a parallel run above #{'%.2f' % run} um"
end

def um(value, unit)
  "%.3f" % (value * unit)
end

# Gaps are grouped by direction and merged where they touch, so a run along a jogged edge counts
# as one run. The run of a group is its extent along the gap, not the length of a single edge.
def gap_groups(pairs)
  by_direction = { horizontal: [], vertical: [], other: [] }
  pairs.each do |pair|
    first = pair.first
    direction = if first.dy == 0
                  :horizontal
                elsif first.dx == 0
                  :vertical
                else
                  :other
                end
    by_direction[direction] << pair
  end

  groups = []
  by_direction.each do |direction, members|
    next if members.empty?
    region = RBA::Region.new
    members.each { |pair| region.insert(pair.polygon(0)) }
    region.merged.each do |polygon|
      box = polygon.bbox
      inside = members.select { |pair| polygon.inside?(pair.polygon(0).bbox.center) }
      run = case direction
            when :horizontal then box.width
            when :vertical then box.height
            else inside.map { |pair| [pair.first.length, pair.second.length].min }.max
            end
      groups << [polygon, inside.map(&:distance).min, run]
    end
  end
  groups
end

# checks
RULES.each do |rule, layer_name, layer, width, space, run|
  metal = input(*layer)
  wide = metal.sized(-width / 2.0).sized(width / 2.0) & metal
  wide_edges = wide.edges & metal.edges
  pairs = wide_edges.separation(metal.edges, space, projection)

  found = []
  pairs.data.each { |pair| found << pair }

  gap_groups(found).each do |polygon, distance, length|
    next unless length > (run / unit).round
    center = polygon.bbox.center
    item = rdb.create_item(rdb_cell.rdb_id, categories[rule].rdb_id)
    item.add_value(polygon.to_dtype(unit))
    item.add_value("space #{um(distance, unit)} um at (#{um(center.x, unit)}, #{um(center.y, unit)}) " \
                   "beside a #{layer_name} line wider than #{'%.2f' % width} um over a run of #{um(length, unit)} um")
  end
end

rdb.save($report)
