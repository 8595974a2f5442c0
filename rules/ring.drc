class RingInputError < RuntimeError
end

# KIT LAYERS

ACTIV_LAYER = [1, 0]
CONT_LAYER = [6, 0]
PSD_LAYER = [14, 0]
NWELL_LAYER = [31, 0]
BOUNDARY_LAYER = [189, 4]

ORIENTATIONS = {
  RBA::Trans::R0.rot => "N",
  RBA::Trans::R180.rot => "S",
  RBA::Trans::M90.rot => "FN",
  RBA::Trans::M0.rot => "FS",
}

CATEGORIES = {
  "ring.input" => "input the ring check cannot use",
  "ring.missing" => "ring band not covered by Activ, away from the well edge openings",
  "ring.opening" => "well edge opening of a leg longer than the limit, or a second one on the leg",
  "ring.cont" => "stretch of a ring segment longer than a site with no Cont within the interval",
  "ring.ptap_implant" => "ring Activ outside NWell that the cell's own pSD does not cover, so it is no substrate tap",
  "ring.ntap_implant" => "ring Activ inside NWell under pSD, so it is no well tap",
}

# REPORT

class RingReport

  attr_reader :count

  def initialize(path)
    @path = path
    @rdb = RBA::ReportDatabase.new("ring")
    @rdb.generator = "rules/ring.drc"
    @categories = {}
    CATEGORIES.each do |name, text|
      category = @rdb.create_category(name)
      category.description = text
      @categories[name] = category
    end
    @cells = {}
    @count = 0
  end

  def cell(name)
    @cells[name] ||= @rdb.create_cell(name)
  end

  def flag(name, category, text, value = nil, box = nil)
    item = @rdb.create_item(cell(name).rdb_id, @categories.fetch(category).rdb_id)
    item.add_value(value) if value
    item.add_value(text)
    item.add_value(box) if box
    @count += 1
    puts "ring.drc: #{name} #{category}: #{text}"
  end

  def save(input, top)
    @rdb.original_file = input
    @rdb.top_cell_name = top
    @rdb.save(@path)
  end

end

# CHECK OF ONE BOUNDARY

class RingCheck

  def initialize(report, dbu, limits, activ, cont, nwell, psd)
    @report = report
    @dbu = dbu
    @opening, @interval, @site, @half = limits.values_at(:opening, :interval, :site, :half)
    @activ = activ
    @cont = cont
    @nwell = nwell
    @psd = psd
    @well_edges = []
    nwell.edges.each do |edge|
      next unless edge.p1.y == edge.p2.y
      @well_edges << [edge.p1.y, [edge.p1.x, edge.p2.x].min, [edge.p1.x, edge.p2.x].max]
    end
  end

  def um(value)
    "%.3f" % (value * @dbu)
  end

  def span(low, high)
    "#{um(low)}..#{um(high)}"
  end

  # own_psd is the pSD of the cell that owns the boundary, so that a neighbour's implant
  # in a row cannot make a tap of a leg that its own cell left bare.
  def run(name, box, place, own_psd)
    @name = name
    @place = place
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    h = @half  # half the ring width

    outer = RBA::Box.new(x0 - h, y0 - h, x1 + h, y1 + h)
    band = RBA::Region.new(outer)
    band -= RBA::Region.new(RBA::Box.new(x0 + h, y0 + h, x1 - h, y1 - h)) if x1 - x0 > 2 * h && y1 - y0 > 2 * h
    activ = @activ & RBA::Region.new(outer)
    conts = @cont.inside(activ)
    centres = conts.each.map { |polygon| bbox = polygon.bbox; [bbox.left + bbox.right, bbox.bottom + bbox.top] }

    sides = [
      ["bottom", RBA::Box.new(x0 - h, y0 - h, x1 + h, y0 + h), false, y0],
      ["top", RBA::Box.new(x0 - h, y1 - h, x1 + h, y1 + h), false, y1],
      ["left leg", RBA::Box.new(x0 - h, y0 - h, x0 + h, y1 + h), true, x0],
      ["right leg", RBA::Box.new(x1 - h, y0 - h, x1 + h, y1 + h), true, x1],
    ]

    openings = RBA::Region.new
    sides.each do |side, side_box, vertical, axis|
      segments = covered_spans(activ & RBA::Region.new(side_box), vertical)
      low, high = vertical ? [side_box.bottom, side_box.top] : [side_box.left, side_box.right]
      clears = complement(segments, low, high)
      if vertical
        leg_openings(side, axis, clears, y0 + h, y1 - h).each { |piece| openings.insert(piece) }
      end
      segments.each { |a, b| cont_stretches(side, side_box, vertical, axis, a, b, centres) }
    end

    missing = (band - activ) - openings
    missing.merged.each do |polygon|
      bbox = polygon.bbox
      flag("ring.missing", "#{size(bbox)} of the band uncovered, #{where(sides, bbox)}",
           [bbox.width, bbox.height].max * @dbu, bbox)
    end

    # IMPLANTS
    # The ring is every Activ piece that reaches the band, so a tie strip is checked across the cell.
    ring = activ.interacting(band)
    ((ring - @nwell) - own_psd).merged.each do |polygon|
      bbox = polygon.bbox
      flag("ring.ptap_implant", "#{size(bbox)} of Activ outside NWell without the cell's pSD, #{where(sides, bbox)}",
           polygon.area * @dbu * @dbu, bbox)
    end
    ((ring & @nwell) & @psd).merged.each do |polygon|
      bbox = polygon.bbox
      flag("ring.ntap_implant", "#{size(bbox)} of Activ inside NWell under pSD, #{where(sides, bbox)}",
           polygon.area * @dbu * @dbu, bbox)
    end
  end

  private

  def size(bbox)
    "#{um(bbox.width)} x #{um(bbox.height)} um"
  end

  def where(sides, bbox)
    names = sides.select { |side, side_box| side_box.overlaps?(bbox) }.map(&:first)
    names = ["within the cell"] if names.empty?
    "#{names.join("/")} x #{span(bbox.left, bbox.right)}, y #{span(bbox.bottom, bbox.top)}"
  end

  # value is in um or um2; the report names the greatest of a category
  def flag(category, text, value, box)
    text += ", #{@place}" unless @place.empty?
    @report.flag(@name, category, text, value, box.to_dtype(@dbu))
  end

  # Project each covered piece on the side's axis; a connected piece projects to one span.
  def covered_spans(covered, vertical)
    spans = covered.merged.each.map do |polygon|
      bbox = polygon.bbox
      vertical ? [bbox.bottom, bbox.top] : [bbox.left, bbox.right]
    end
    merged = []
    spans.sort.each do |a, b|
      if merged.empty? || a > merged[-1][1]
        merged << [a, b]
      else
        merged[-1][1] = [merged[-1][1], b].max
      end
    end
    merged
  end

  def complement(spans, low, high)
    clears = []
    position = low
    spans.each do |a, b|
      clears << [position, a] if a > position
      position = [position, b].max
    end
    clears << [position, high] if high > position
    clears
  end

  # A clear span across the whole leg counts as the opening only while an NWell edge crosses it.
  def leg_openings(side, x, clears, interior_low, interior_high)
    found = clears.select do |a, b|
      @well_edges.any? { |y, left, right| a < y && y < b && left <= x && x <= right }
    end
    found.each_with_index.map do |(a, b), index|
      box = RBA::Box.new(x - @half, a, x + @half, b)
      if index > 0
        flag("ring.opening", "second opening #{um(b - a)} um on the #{side}, x #{um(x)}, y #{span(a, b)}",
             (b - a) * @dbu, box)
      elsif b - a > @opening
        flag("ring.opening", "#{um(b - a)} > #{um(@opening)} um on the #{side}, x #{um(x)}, y #{span(a, b)}",
             (b - a) * @dbu, box)
      end
      RBA::Box.new(x - @half, [a, interior_low].max, x + @half, [b, interior_high].min)
    end
  end

  # Cont centres are kept doubled so that they stay on integers.
  def cont_stretches(side, side_box, vertical, axis, a, b, centres)
    return if b - a <= @site
    along = centres.select do |cx, cy|
      cx >= 2 * side_box.left && cx <= 2 * side_box.right && cy >= 2 * side_box.bottom && cy <= 2 * side_box.top
    end
    stops = along.map { |cx, cy| vertical ? cy : cx }.select { |p| p >= 2 * a && p <= 2 * b }.sort
    stops = [2 * a] + stops + [2 * b]
    stops.each_cons(2) do |p, q|
      next if q - p <= 2 * @interval
      low, high = p / 2, (q + 1) / 2
      if vertical
        box = RBA::Box.new(side_box.left, low, side_box.right, high)
        place = "x #{um(axis)}, y #{um(p / 2.0)}..#{um(q / 2.0)}"
      else
        box = RBA::Box.new(low, side_box.bottom, high, side_box.top)
        place = "y #{um(axis)}, x #{um(p / 2.0)}..#{um(q / 2.0)}"
      end
      flag("ring.cont", "#{um((q - p) / 2.0)} > #{um(@interval)} um without Cont on the #{side}, #{place}",
           (q - p) / 2.0 * @dbu, box)
    end
  end

end

# INPUT

input = $input.to_s
report_path = $report.to_s
raise "ring.drc: no report file, give -rd report=FILE" if report_path.empty?
report = RingReport.new(report_path)
input_name = File.basename(input, ".*")
input_name = "input" if input_name.empty?
top_name = input_name

begin
  raise RingInputError, "no input file, give -rd input=FILE" if input.empty?
  raise RingInputError, "no such file #{input}" unless File.file?(input)

  values = {}
  { "opening" => $opening, "interval" => $interval, "site" => $site, "ring_width" => $ring_width }.each do |key, text|
    value = Float(text.to_s) rescue nil
    raise RingInputError, "#{key} must be a positive number in um, got '#{text}'" unless value && value > 0
    values[key] = value
  end

  layout = RBA::Layout.new
  begin
    layout.read(input)
  rescue => error
    raise RingInputError, "cannot read #{input}: #{error.message.sub(/ in Layout::read.*/, "")}"
  end
  dbu = layout.dbu

  topcell = $topcell.to_s
  if !topcell.empty?
    top = layout.cell(topcell) || raise(RingInputError, "no cell #{topcell} in #{input}")
  else
    tops = layout.top_cells
    raise RingInputError, "no cell in #{input}" if tops.empty?
    raise RingInputError, "#{tops.size} top cells in #{input} (#{tops.map(&:name).join(", ")}), give -rd topcell=NAME" if tops.size > 1
    top = tops[0]
  end
  top_name = top.name

  # BOUNDARIES

  # The top cell's own prBoundary, otherwise one per child instance: the abutted row.
  # Each boundary keeps the pSD of its own cell, placed as the boundary is.
  psd_layer = layout.find_layer(*PSD_LAYER)
  own_psd = lambda do |cell, trans|
    psd_layer ? RBA::Region.new(cell.begin_shapes_rec(psd_layer)).transformed(trans) : RBA::Region.new
  end
  boundaries = []
  boundary_layer = layout.find_layer(*BOUNDARY_LAYER)
  if boundary_layer && !top.shapes(boundary_layer).is_empty?
    top.shapes(boundary_layer).each do |shape|
      polygon = shape.polygon
      boundaries << [top_name, polygon, "", own_psd.call(top, RBA::ICplxTrans.new)] if polygon
    end
  elsif boundary_layer
    iterator = top.begin_shapes_rec(boundary_layer)
    iterator.min_depth = 1
    iterator.max_depth = 1
    until iterator.at_end?
      polygon = iterator.shape.polygon
      if polygon
        trans = iterator.trans
        polygon = polygon.transformed(trans)
        corner = polygon.bbox.p1
        orientation = ORIENTATIONS.fetch(trans.s_trans.rot) { trans.s_trans.to_s.split.first }
        place = "#{orientation} at #{"%.3f" % (corner.x * dbu)}, #{"%.3f" % (corner.y * dbu)}"
        boundaries << [iterator.cell.name, polygon, place, own_psd.call(iterator.cell, trans)]
      end
      iterator.next
    end
  end
  raise RingInputError, "no prBoundary (#{BOUNDARY_LAYER.join("/")}) in #{top_name} or its instances" if boundaries.empty?

  # LAYERS

  flat = lambda do |layer|
    index = layout.find_layer(*layer)
    index ? RBA::Region.new(top.begin_shapes_rec(index)) : RBA::Region.new
  end
  activ = flat.call(ACTIV_LAYER).merged
  raise RingInputError, "no Activ (#{ACTIV_LAYER.join("/")}) in #{top_name}" if activ.is_empty?
  cont = flat.call(CONT_LAYER)
  cont.merged_semantics = false

  nwell = flat.call(NWELL_LAYER).merged
  psd = flat.call(PSD_LAYER).merged

  # RING CHECK

  # Limits go to integer database units once, so a 5 nm excess is an exact comparison.
  limits = {
    opening: (values["opening"] / dbu).round,
    interval: (values["interval"] / dbu).round,
    site: (values["site"] / dbu).round,
    half: (values["ring_width"] / dbu / 2).round,
  }
  check = RingCheck.new(report, dbu, limits, activ, cont, nwell, psd)
  boundaries.each do |name, polygon, place, cell_psd|
    report.cell(name)
    if !polygon.is_box?
      report.flag(name, "ring.input", "prBoundary is not a rectangle, #{place.empty? ? top_name : place}")
      next
    end
    check.run(name, polygon.bbox, place, cell_psd.merged)
  end
  puts "ring.drc: #{boundaries.size} boundaries of #{top_name} checked, #{report.count} violations"

rescue RingInputError => error
  report.flag(top_name, "ring.input", error.message)
end

report.save(input, top_name)
