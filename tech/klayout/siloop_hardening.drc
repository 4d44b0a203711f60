# frozen_string_literal: true

#=========================================================================================
# siloop hardening deck: our own rules on top of the kit DRC (never instead of it).
#
# Checks a layout against rules/hardening.toml:
#   RING  guard-ring continuity and rail contacts (pSD tap ring round NMOS, NWell tap ring round PMOS)
#   TAP   tap distance: every transistor Activ within the table's tap_distance of its ring
#   STOR  storage-node drain spacing (drains marked with text "siloop_storage:<net>" on TEXT 63/0),
#         and every storage pair the deck is given measured in every cell that holds it
#
# Run:
#   klayout -b -r tech/klayout/siloop_hardening.drc -rd input=CELL.gds -rd report=OUT.lyrdb
# Optional: -rd topcell=NAME  -rd hardening=rules/hardening.toml  -rd site=0.48
#           -rd pairs="m1:m2;s1:s2"   (the top cell's storage pairs)
#           -rd storage="sl_dff_1=m1:m2,s1:s2;sl_dff_2=m1:m2,s1:s2"   (the storage pairs of every
#                                      placement of each named cell, the top cell too)
#           -rd kit=$PDK_ROOT/ihp-sg13g2
# Storage pairs are never taken from the layout: a cell holds the pairs it is given, and each of
# them must be measured (STOR.c) in each placement of it. Given no pairs at all, the deck compares
# every two marked nets and requires none: it cannot tell a latch whose drains are unmarked from a
# cell with no storage (`siloop hardening` always gives the catalogue's pairs).
# Layer numbers are read from the kit's own layers_def.drc (kit layer names, no retyped numbers);
# the hardening values from rules/hardening.toml; the site width (ring contact pitch) from the
# published SITE in lib/siloop.lef. Exit code 0; the verdict is the number of items in the report.
#=========================================================================================

require 'pathname'

here = Pathname.new(__FILE__).realpath.dirname
repo = here.parent.parent

def siloop_fail(msg)
  $stderr.puts("siloop_hardening.drc: error: #{msg}")
  exit(2)
end

siloop_fail('no input: pass -rd input=FILE.gds') if $input.to_s.empty?
siloop_fail("input not found: #{$input}") unless File.file?($input.to_s)
siloop_fail('no report: pass -rd report=FILE.lyrdb') if $report.to_s.empty?

#================================================
#---------------- Parameters --------------------
#================================================

# Hardening table: value of each [section] (a tiny TOML subset: we read only `value = <number>`).
# A value that is not one positive number (a garbled line) is an error, never read in part.
hard_path = $hardening.to_s.empty? ? (repo + 'rules' + 'hardening.toml').to_s : $hardening.to_s
siloop_fail("hardening table not found: #{hard_path}") unless File.file?(hard_path)
hard = {}
section = nil
File.readlines(hard_path).each do |line|
  if (m = line.match(/^\s*\[([\w.]+)\]\s*$/))
    section = m[1]
  elsif section && (m = line.match(/^\s*value\s*=(.*)$/))
    v = Float(m[1].strip, exception: false)
    siloop_fail("#{hard_path}: [#{section}] value is not a positive number: #{m[1].strip}") unless v && v.finite? && v > 0
    hard[section] = v
  end
end
%w[guard_ring_width storage_drain_spacing tap_distance].each do |k|
  siloop_fail("#{hard_path}: no value for [#{k}]") unless hard[k]
end
storage_spacing = hard['storage_drain_spacing']
tap_distance = hard['tap_distance']
ring_width = hard['guard_ring_width']   # only to span the ring across when testing contact gaps

# Our SITE from lib/siloop.lef: its width is the ring contact pitch (one Cont per site), its
# height the row height (a cell's prBoundary is one row high; a block's own boundary is not).
lef = (repo + 'lib' + 'siloop.lef').to_s
m = File.file?(lef) ? File.read(lef).match(/SITE\s+\w+.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)/m) : nil
site = $site.to_s.empty? ? nil : $site.to_f
unless site
  siloop_fail("no -rd site and no #{lef}") unless File.file?(lef)
  siloop_fail("#{lef}: no SITE ... SIZE") unless m
  site = m[1].to_f
end
row_height = m ? m[2].to_f : nil

# Kit layer numbers from the kit's own layer definitions.
kit = $kit.to_s.empty? ? File.join(ENV['PDK_ROOT'].to_s, 'ihp-sg13g2') : $kit.to_s
layers_def = File.join(kit, 'libs.tech', 'klayout', 'tech', 'drc', 'rule_decks', 'layers_def.drc')
siloop_fail("kit layer definitions not found: #{layers_def}") unless File.file?(layers_def)
kit_layers = {}
File.read(layers_def).scan(/^\s*(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)/) do |name, l, d|
  kit_layers[name] = [l.to_i, d.to_i]
end
%w[activ_drw gatpoly_drw cont_drw metal1_drw metal1_text psd_drw nwell_drw text_drw prboundary_drw].each do |k|
  siloop_fail("#{layers_def}: no #{k}") unless kit_layers[k]
end

# Storage pairs given: "a:b;c:d" (the top cell) and "CELL=a:b,c:d;CELL2=e:f" (named cells).
parse_pairs = lambda do |text, sep, what|
  text.split(sep).map(&:strip).reject(&:empty?).map do |p|
    ab = p.split(':').map(&:strip)
    unless ab.size == 2 && ab.all? { |n| n.match?(/\A[A-Za-z_][\w\[\]<>.]*\z/) } && ab[0] != ab[1]
      siloop_fail("#{what}: bad storage pair #{p.inspect} (want two different net names a:b)")
    end
    ab
  end
end
top_pairs = parse_pairs.call($pairs.to_s, ';', 'pairs')
cell_pairs = {}
$storage.to_s.split(';').map(&:strip).reject(&:empty?).each do |entry|
  name, list = entry.split('=', 2).map(&:strip)
  siloop_fail("storage: bad entry #{entry.inspect} (want CELL=a:b,c:d)") if name.to_s.empty? || list.to_s.empty?
  siloop_fail("storage: cell #{name} given twice") if cell_pairs.key?(name)
  cell_pairs[name] = parse_pairs.call(list, ',', "storage #{name}")
end

source($input, $topcell.to_s.empty? ? nil : $topcell)
report('siloop hardening deck', $report)
flat
verbose(false)

#================================================
#---------------- Layers ------------------------
#================================================

activ_drw = polygons(*kit_layers['activ_drw'])
gatpoly_drw = polygons(*kit_layers['gatpoly_drw'])
cont_drw = polygons(*kit_layers['cont_drw'])
metal1_drw = polygons(*kit_layers['metal1_drw'])
metal1_text = labels(*kit_layers['metal1_text'])
psd_drw = polygons(*kit_layers['psd_drw'])
nwell_drw = polygons(*kit_layers['nwell_drw'])
text_drw = labels(*kit_layers['text_drw'])
prboundary_drw = polygons(*kit_layers['prboundary_drw'])

# Derived layers
ptap = activ_drw.and(psd_drw).not(nwell_drw)          # p+ Activ in the substrate: pSD tap ring
ntap = activ_drw.and(nwell_drw).not(psd_drw)          # n+ Activ in NWell: NWell tap ring
nact = activ_drw.not(psd_drw).not(nwell_drw)          # n+ Activ in the substrate: NMOS
pact = activ_drw.and(nwell_drw).and(psd_drw)          # p+ Activ in NWell: PMOS
vss_rail = metal1_drw.interacting(metal1_text.texts('VSS')).not_interacting(metal1_text.texts('VDD'))
vdd_rail = metal1_drw.interacting(metal1_text.texts('VDD')).not_interacting(metal1_text.texts('VSS'))

#================================================
#---------------- RING: guard rings -------------
#================================================

# RING.a: every NMOS Activ lies inside the hole of a closed p+ (pSD) tap ring.
nact.not_inside(ptap.holes).output('RING.a', 'RING.a : NMOS Activ not enclosed by a closed pSD tap ring (p+ Activ loop)')

# RING.b: every PMOS Activ lies inside the hole of a closed n+ (NWell) tap ring.
pact.not_inside(ntap.holes).output('RING.b', 'RING.b : PMOS Activ not enclosed by a closed NWell tap ring (n+ Activ loop)')

# RING.c: each pSD tap ring has Cont to the VSS rail (Metal1 labelled VSS, not shorted to VDD),
# with no gap between its rail contacts wider than one site (one Cont per site).
vss_cont = cont_drw.and(ptap).and(vss_rail)
cont_drw.and(ptap).not(vss_rail).output('RING.c', 'RING.c : Cont on the pSD tap ring not landing on the VSS rail')
ptap.not_interacting(vss_cont).output('RING.c', 'RING.c : pSD tap ring without Cont to the VSS rail')
ptap.and(vss_rail).and(prboundary_drw).not(vss_cont.sized(site / 2.0, ring_width))
    .output('RING.c', "RING.c : pSD tap ring under the VSS rail: Cont gap wider than one site (#{site} um)")

# RING.d: each NWell tap ring has Cont to the VDD rail, one Cont per site.
vdd_cont = cont_drw.and(ntap).and(vdd_rail)
cont_drw.and(ntap).not(vdd_rail).output('RING.d', 'RING.d : Cont on the NWell tap ring not landing on the VDD rail')
ntap.not_interacting(vdd_cont).output('RING.d', 'RING.d : NWell tap ring without Cont to the VDD rail')
ntap.and(vdd_rail).and(prboundary_drw).not(vdd_cont.sized(site / 2.0, ring_width))
    .output('RING.d', "RING.d : NWell tap ring under the VDD rail: Cont gap wider than one site (#{site} um)")

# RING.f: every tap ring is a closed loop (it has a hole) or a solid block (a rectangle).
ptap.with_holes(0).non_rectangles.output('RING.f', 'RING.f : pSD tap ring open (neither a closed loop nor a solid block)')
ntap.with_holes(0).non_rectangles.output('RING.f', 'RING.f : NWell tap ring open (neither a closed loop nor a solid block)')

# RING.e: no GatPoly over a tap ring (it would make a transistor out of the ring).
gatpoly_drw.and(ptap.or(ntap)).output('RING.e', 'RING.e : GatPoly over a tap ring')

#================================================
#---------------- TAP: tap distance -------------
#================================================

# TAP.a / TAP.b: every point of an NMOS / PMOS Activ within tap_distance of the inner edge of its
# ring (the edge of the ring hole that holds it), Euclidean. The points of a hole farther than that
# are the hole less (1) a band of tap_distance along each of its edges and (2) a disk of radius
# tap_distance round each corner of the ring that juts into the hole (a reflex corner of the hole):
# the nearest ring point of a point in the hole lies inside an edge or at such a corner. Shrinking
# the hole by tap_distance instead is exact only for a convex hole: round a jutting corner it cuts
# a square, not a disk, and passes Activ up to tap_distance * (sqrt(2) - 1) too far.
# Exact to the database unit along the edges; the disk is a polygon inside the circle (at least
# 256 vertices, its sides within 0.25 database units of the arc, its vertices rounded toward the
# centre), so round a jutting corner the rule is strict by less than 2 database units (an Activ
# that close to the limit is reported), never lenient.
tap_r = (tap_distance / dbu).round
siloop_fail("tap_distance #{tap_distance} um is below the database unit") if tap_r < 1
tap_n = [256, (Math::PI / Math.acos(1.0 - 0.25 / [tap_r, 1].max)).ceil].max
tap_n = (tap_n / 4.0).ceil * 4                # a vertex on each axis: the sides' offsets exact
tap_disk = RBA::Polygon.new((0...tap_n).map do |i|
  a = 2.0 * Math::PI * i / tap_n
  RBA::Point.new((tap_r * Math.cos(a)).truncate, (tap_r * Math.sin(a)).truncate)
end)
far = lambda do |holes|
  near = holes.edges.extended(:in => tap_distance, :out => tap_distance)
  disks = RBA::Region.new
  holes.data.each do |poly|
    pts = poly.each_point_hull.to_a
    area2 = 0                             # twice the signed area: the hull's orientation
    pts.each_with_index { |p, i| q = pts[(i + 1) % pts.size]; area2 += p.x * q.y - q.x * p.y }
    pts.each_with_index do |p, i|
      a, b = pts[i - 1], pts[(i + 1) % pts.size]
      turn = (p.x - a.x) * (b.y - p.y) - (p.y - a.y) * (b.x - p.x)
      disks.insert(tap_disk.moved(p.x, p.y)) if turn * area2 < 0     # turns against the hull: reflex
    end
  end
  holes.not(near).not(DRC::DRCLayer.new(self, disks))
end
nact.and(far.call(ptap.holes))
    .output('TAP.a', "TAP.a : NMOS Activ farther than #{tap_distance} um from its pSD tap ring")
pact.and(far.call(ntap.holes))
    .output('TAP.b', "TAP.b : PMOS Activ farther than #{tap_distance} um from its NWell tap ring")

#================================================
#---------------- STOR: storage-node drains -----
#================================================

# STOR.a: drains of the two nodes of a storage pair at least storage_drain_spacing apart, edge to
# edge. A drain is the S/D diffusion (Activ not under GatPoly) holding a "siloop_storage:<net>" text.
# A pair is the two nodes of one latch, so both drains of a violation must lie in the prBoundary
# of one cell: in a placed block, the m1 drain of one flip-flop beside the s2 drain of the next
# (another latch of another cell) is no storage pair.  Each prBoundary shape is taken as drawn
# (unmerged: abutted cells keep their own boxes), those one row high.
marker = 'siloop_storage:'
sd = activ_drw.not(gatpoly_drw)
cell_boxes = []
dbu_um = dbu
prboundary_drw.data.each do |poly|
  b = poly.bbox
  cell_boxes << b if row_height.nil? || (b.height * dbu_um - row_height).abs < 1e-6
end
# A layout with no prBoundary one row high is one cell: its extent (else no pair could be judged).
cell_boxes << source.cell_obj.bbox if cell_boxes.empty?
one_cell = lambda do |pairs_layer|
  kept = RBA::EdgePairs.new
  pairs_layer.data.each do |ep|
    b = ep.bbox
    kept.insert(ep) if cell_boxes.any? { |c| c.contains?(b.p1) && c.contains?(b.p2) }
  end
  DRC::DRCLayer.new(self, kept)
end
nets = []
text_drw.data.each { |t| nets << t.string[marker.length..] if t.string.start_with?(marker) }
nets = nets.uniq.sort
given = (top_pairs + cell_pairs.values.flatten(1)).uniq
pairs = given.empty? ? nets.combination(2).to_a : given
pairs.each do |a, b|
  next unless nets.include?(a) && nets.include?(b)     # an unmeasured given pair fails STOR.c
  da = sd.interacting(text_drw.texts(marker + a))
  db = sd.interacting(text_drw.texts(marker + b))
  one_cell.call(da.separation(db, storage_spacing.um, euclidian))
    .output('STOR.a', "STOR.a : storage drains #{a} and #{b} closer than #{storage_spacing} um")
  da.and(db).output('STOR.a', "STOR.a : storage nodes #{a} and #{b} on one drain")
end
# STOR.b: every storage marker sits on a drain (a marker off the diffusion checks nothing).
text_drw.texts(marker + '*').not_interacting(sd)
    .output('STOR.b', 'STOR.b : storage marker not on an S/D diffusion')

# STOR.c: every storage pair a cell is given is measured in every placement of that cell: both of
# its nets have a marked drain inside the placement's prBoundary (its own boxes, as drawn; the
# cell's extent if it has none). A pair with an unmarked net has nothing to measure, so the cell
# fails: one item on its placement, and a line naming the cell, the pair and the unmarked net(s).
# A last line counts the placements given pairs (the runner reads it; a missing line is an error).
sites = []                         # [cell name, box in the top cell (dbu), pairs]
layout = source.layout
top = source.cell_obj
prb_index = layout.find_layer(*kit_layers['prboundary_drw'])
own_box = lambda do |cell|
  box = RBA::Box.new
  cell.shapes(prb_index).each { |sh| box += sh.bbox } if prb_index
  box.empty? ? cell.bbox : box
end
sites << [top.name, own_box.call(top), (top_pairs + (cell_pairs[top.name] || [])).uniq] \
  unless top_pairs.empty? && !cell_pairs.key?(top.name)
unless cell_pairs.empty?
  iter = RBA::RecursiveInstanceIterator.new(layout, top)
  until iter.at_end?
    cell = iter.inst_cell
    if cell_pairs.key?(cell.name)
      trans = iter.trans * iter.inst_trans
      sites << [cell.name, own_box.call(cell).transformed(trans), cell_pairs[cell.name]]
    end
    iter.next
  end
end
drains = {}
sites.flat_map { |_, _, ps| ps.flatten }.uniq.each do |net|
  drains[net] = sd.interacting(text_drw.texts(marker + net)).data.each.map(&:bbox)
end
# One item per placement and pair; a report category has one description, so it lists every
# unmeasured pair, and each is printed on a line of its own.
unmeasured, what, missed = RBA::Region.new, [], 0
sites.each do |name, box, ps|
  ps.each do |a, b|
    missing = [a, b].reject { |n| drains[n].any? { |d| box.contains?(d.p1) && box.contains?(d.p2) } }
    next if missing.empty?
    msg = "storage pair #{a}:#{b} of #{name} not measured: no drain marked #{marker}<net> for " +
          missing.join(', ')
    $stdout.puts("STOR.c : #{msg} (at #{box.to_dtype(dbu_um)})")
    unmeasured.insert(box)
    what << msg
    missed += 1
  end
end
summary = "#{sites.size} placement(s) given storage pairs, #{sites.sum { |s| s[2].size }} pair(s), #{missed} not measured"
$stdout.puts("STOR : #{summary}")
unless what.empty?
  what = what.uniq
  DRC::DRCLayer.new(self, unmeasured)
    .output('STOR.c', "STOR.c : #{what.size} storage pair(s) not measured: #{what.join('; ')}")
end
